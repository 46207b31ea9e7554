Design review
=============

The plan of the receiver was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and in short numeric scripts, without circuit simulation, and reported only faults that they could show.
The table keeps each finding with its failing case, its severity, the fix taken and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A half-switched injection pair (60 mV peak at 1 mV input) made the lock range scale with level and gain, down
       to 8 to 12 MHz at 1 mV, short of the 10.7 MHz a tone needs.
     - serious
     - A two-cell limiter after the preamplifier puts at least 200 mV on the injection pair at 1 mV. Lock range
       budget at least 13 MHz at 1 mV typical and at 2 mV at every corner, at most 20 MHz.
     - rows rx_1mv, rx_2mv_ripple and lock_range; the lock bench prints lock_range_1mv_mhz beside lock_range_mhz.
   * - DR2
     - The filter averaged the active-low upb and dnb, so fp and fn sat where the PMOS-input comparator is off and
       data stuck.
     - serious
     - The filter takes the active-high UP and DN (0 to 0.45 V), with the polarity stated end to end.
     - the receiver benches print filter_high_mv and filter_low_mv, the mean filter levels at the decision instants.
   * - DR3
     - Sampling at the end of bit k and then allowing one bit of latency compared bit k with bit k - 1, so a perfect
       receiver scored 16 errors, and the last sample fell after the run.
     - serious
     - Data sampled at (k + 1) x 200 ns is compared with bit k, and the run lasts until the last sample.
     - tests/test_scoring.py: true pattern 0 errors, shifted by one bit 16, inverted 31, short or garbled records fail.
   * - DR4
     - Successive approximation alone left up to a whole step of error, a count over one clk period resolved only
       5 MHz, and a pinned code printed a passing figure.
     - serious
     - A last nearer-of-two step, periods timed from interpolated crossings, and a bench that fails above 0.7 MHz of
       residual or on a pinned code off target.
     - tests/test_trim.py and tests/test_timing.py; the receiver and lock benches print trim_residual_mhz.
   * - DR5
     - Two equal RC sections loaded each other, so no time constant met both ripple and settling, and the worst
       mid-bit signal was 13 mV against a 15 mV offset.
     - serious
     - The second section has ten times the first's impedance, tau 10 to 15 ns, and the decision budget is the worst
       mid-bit signal over the record, at least 35 mV at ss_cold.
     - the receiver benches print decision_margin_mv.
   * - DR6
     - About 614 simulated microseconds of whole-receiver runs came to 38 to 77 minutes on 8 cores.
     - serious
     - The trim runs inside the bench's one transient, the lock search runs on the path from the pins to the d2s
       only, and the CPU table is kept with measured figures.
     - the CPU table of the datasheet section of the README, measured from the benches' seconds_per_us.
   * - DR7
     - A 10,000-bit record with any transistor block in it is about 2 ms of simulated time.
     - moderate
     - Behavioural blocks only, bits decided in numpy, step at most 0.5 ns.
     - the model_ber bench, 10,000 bits of PRBS9 on the Verilog-A model at 0.7 mV at tt with bits decided in numpy and
       a largest step of 0.5 ns, and the stretch row model_ber_0p7mv; ``make ber-curve`` repeats it at five levels
       (Error-rate record on the model).
   * - DR8
     - Injection current flowed through stage 1's load on top of Iss, while the replica and the copy cell did not
       carry it, so fixed delays of the two paths did not cancel.
     - moderate
     - Every load of the delay-cell pattern carries Iss + Iinj.
     - the lock bench prints phase_offset_deg with injection at the trimmed free-running frequency.
   * - DR9
     - 200 ns of clk is 2.5 ripple periods, so the ripple phase at each decision never moved.
     - moderate
     - A ripple edge ends 0.5 ns before every clk edge in the bench; the ripple phase is swept outside CI.
     - row rx_2mv_ripple; ``make ripple-phase`` runs rx_2mv_ripple at tt with the ripple edge 0.5 to 35 ns ahead of
       each clk edge (Ripple phase against the bit clock).
   * - DR10
     - A resistive divider for the input common mode left the tails about 0.1 V at ss_cold.
     - moderate
     - cm_ref tracks an NMOS gate-source voltage plus a tail's drop.
     - preamp_ac prints tail_headroom_v and load_headroom_v.

A second reading of the plan found two more cases, DR11 and DR12.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The trim search could not switch injection off. With a 60 MHz tone already present, the ring locks or is
       pulled at the codes tried, so the search reads the tone instead of the free-running frequency and can end
       near 44 MHz, where the 60 MHz tone falls outside the lock range.
     - serious
     - fumir_rx has an inj_en input. While it is low, two PMOS switches in the limiter short the outputs of both
       limiter cells, so the injection pair sees no tone while Iinj keeps flowing and the ring keeps its operating
       point. The trim search holds inj_en low and raises it when the code is set.
     - the receiver and lock benches trim with a 60 MHz tone at the pins and inj_en low. In the scratch lock deck
       at tt, code 16, with the first-cut delay cells, the ring ran at 47.0 MHz with a 60 MHz tone present and inj_en low, and 2 mV peak of
       differential signal was left at the injection pair.
   * - DR12
     - No bench was given the extracted preamplifier, so preamp_psrr and rx_2mv_ripple could pass on the schematic
       while a 5 fF supply coupling imbalance in the layout would leave about 24 dB of rejection.
     - serious
     - preamp_ac, preamp_psrr and rx_2mv_ripple are to use the preamplifier netlist extracted in the same run,
       fail when it is missing and print which netlist they used.
     - preamp is a leaf cell with its layout, so signoff hands every bench the preamplifier extracted in the same run,
       and signoff/preamp.toml signs the layout off (DRC, LVS, extraction). preamp_ac and preamp_psrr through their post step and
       every command bench print preamp_extracted and the netlist's parasitic capacitors, and fail when the
       netlist holds no extracted preamplifier (fumir/netlist.py, tests/test_netlist.py).

The first landing was reviewed again at the schematic level, with its failing mismatch sample rerun from its own run
folder, and the falling-edge detector that answers it was read against the specification and the plan. Six more
cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - In mismatch sample 2 at tt with 2 mV and ripple, the copy path's DC offset (-39 mV at copyp and copyn against
       a 55 mV copy signal at 60 MHz) moved ref's rising edge 45 degrees late, past the 26 degree Adler angle, so
       every bit read 0. The copy buffers gain more at DC than at 60 MHz, so they add offset faster than signal.
     - serious
     - A second detector works on the falling edges of ref and fb, and the filter sums both, so the duty error of
       the copy path and of both d2s cancels.
     - row rx_2mv_mismatch (five fixed-seed samples at tt), and ``make mismatch`` over 30 samples at 1.8 V and 10
       at 1.62 and 1.98 V (Mismatch samples at 2 mV with ripple). The receiver benches print ref_duty_pct and
       fb_duty_pct, so a duty error names itself.
   * - DR14
     - The edge pair cancels an offset only while the copy signal still crosses it. At 55 mV of offset ref has no
       edges, the falling detector holds DN and every 1 reads 0.
     - serious
     - The copy path's 3 sigma offset must stay at most half the copy node's 60 MHz amplitude at tt and ss_cold,
       met at the source: the copy path is AC coupled at three points with twins on the ring's taps, and the d2s
       pair has three times its first area, so only the d2s offset is left.
     - ``make copy-offset``, 100 fixed-seed samples of the copy path at tt and ss_cold against its own row on the
       offset over the amplitude (Copy-path offset, Results).
   * - DR15
     - At tt and 1.98 V, mismatch sample 5 read a 0 as 1 with fp - fn at +227 mV, and sample 1 passed with only
       14.5 mV. A wrong sign that large is no offset.
     - moderate
     - A rerun of both samples found the detector's reset released by the first flip-flop to clear, which left the
       other one set for half a period. The reset is now held until both masters have cleared (Design failures,
       Detector reset released by the first side to clear).
     - rerun of both samples after the fix (0 errors, margins of 154 and 79 mV); ``make mismatch`` at 1.62 and
       1.98 V.
   * - DR16
     - The preamplifier benches loaded the outputs with an ideal 100 fF and fed nb from an ideal diode, so the
       gain and supply rejection were not those of the loaded block.
     - moderate
     - preamp_ac and preamp_psrr load the preamplifier with the limiter and take nb from the bias block.
     - rows preamp_gain and preamp_psrr, whose decks now carry those loads.
   * - DR17
     - With 24.5 dB of common-mode loop gain at ss_cold, the output common mode missed vcm by 110 mV.
     - moderate
     - The loop gain was not raised, because every larger gain tried cost the second loop its phase margin at
       ff_hot (Design failures, Common-mode error at ss_cold). The error is bounded from the headroom at the
       operating point instead.
     - the project's own row preamp_cm_error (preamp_ac.cm_error_mv at most 150 mV) at every corner.
   * - DR18
     - The lock bench printed a bisection step of 0.78 MHz while its step was 1.5625 MHz, so every lock figure sat
       on a 1.56 MHz grid.
     - moderate
     - Six halvings of the 5 to 30 MHz bracket, and the bench prints the widest bracket that it ended with.
     - the lock bench prints bisection_step_mhz, 0.39 MHz at tt (``signoff sim signoff/fumir.toml lock --corner
       tt``); tests/test_lock.py holds the bracket to 0.5 MHz on synthetic edges.

The signed-off receiver was rerun whole in a clean clone, and its netlists, benches, layout script, model and run
folders were read again, with two operating-point decks at ss_cold. Six of the faults found are repaired here on the
schematic and in the preamplifier's layout, and DR21 (the model's two lock edges) and DR24 (the time of CI) with the
model and the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - At ss_cold and the trimmed code the dummy injection pairs of ring stages 2 to 4, of the tap buffers and of the
       copy path had their gates at vbp, so their tails sat at 24 to 58 mV of Vds against a Vdsat near 0.1 V, and the
       copy cell's dummy ring pair carried 15 uA instead of 30 uA. The stage loads then carried 47, 36 and 32 uA.
     - serious
     - Every dummy device has its own half tail with its gate at vdd (cell inj_dummy, and the same in the limiter and
       the copy cell), and the replica amplifier's pair is standard threshold so that its vbp-side device stays
       saturated at code 31 (Design failures, Dummy injection tails out of saturation, Half tails short of half the
       current, and Replica amplifier input out of saturation at code 31).
     - the headroom bench, the least Vds - Vdsat of every tail and bias device at the trimmed code and at codes 0 and
       31 from a transient after the trim, and the project's own row tail_headroom (at least 50 mV at every corner;
       137.3 mV at ss_cold, code 31, the least in the CI run of commit 007568a, and 67.2 mV at ss, 1.62 V, 0 C with
       low passives, the least of ``make crossings`` on the same commit); tests/test_headroom.py holds the device
       list to the cells.
   * - DR20
     - The extracted preamplifier gave 30.02 dB at ff, 1.62 V, 85 C with the passives low, and pm_cmfb2 was
       56.3 deg at ff_hot, against a budget of 31.5 dB at every crossing and a goal of 60 deg.
     - serious
     - The second stage is its own block with a 32 by 0.3 um pair, whose gate and Miller capacitance divided the
       coupled signal, and the split resistors sit beside their amplifiers (Design failures, Preamplifier gain at
       the fast, low, hot crossing, and Second common-mode loop margin at the fast corner).
     - the project's own configuration signoff/gain_crossing.toml (row gain_crossing, at least 31.5 dB at
       ff_low_hot, extracted; 32.0 dB in the CI run of commit 007568a); row pm_cmfb2 at every corner (63.5 deg at
       ff_hot, the least); ``make crossings`` on the same commit (gain at least 32.0 dB and pm_cmfb2 at least 65.1 deg
       over the eight crossings).
   * - DR22
     - The loops deck fed trim_dac from a w=5 l=1 bench diode while the receiver feeds it from the bias block's
       nb_trim, so vbp at code 0 was 0.82, 0.49 and 1.18 V in the deck against 1.01, 0.73 and 1.32 V in the receiver
       at tt, ss_cold and ff_hot, and pm_replica described another operating point.
     - moderate
     - The deck takes every bias line from the bias block, as the receiver bench does (Design failures, Loops deck
       biased apart from the receiver).
     - the loops bench prints vbp_code_0_v and vbp_code_31_v beside pm_replica at every corner (1.015, 0.733 and
       1.338 V at code 0 at tt, ss_cold and ff_hot in the CI run of commit 007568a, where pm_replica at ss_cold is
       55.6 deg).
   * - DR23
     - The trim DAC's bits were scaled in width alone, from 0.76 to 12.1 um, so at ss_cold code 15 gave more current
       than code 16 (about -1.4 LSB of DNL), and at ff_hot one step moved the ring 1.39 MHz and the next 0.26 MHz.
     - moderate
     - The diode, the fixed part and the bits are repeated w=2 l=2 units, bit n of 2^n units, placed common-centroid
       with a dummy at each row end (Design failures, Trim DAC bits scaled in width alone, and Unit mirror at the
       drawn ratio ran fast).
     - the trim_dac deck over the 32 codes (worst DNL, largest and smallest step in percent of the tail current at
       code 16) and the project's own row trim_dac_dnl (at most 0.5 LSB at every corner; 0.042 LSB at ss_cold, the
       largest, in the CI run of commit 007568a); trim_logic's msb_dip table,
       whose code 16 runs slower than code 15, kept as a listed miss (Design failures, Trim search on a table that
       falls at one code).
   * - DR25
     - At each clk falling edge the comparator's input pair kicked fp and fn together by about 0.8 V, below vss, and
       left 44 to 142 mV of differential residue towards the bit held, so fp - fn fell to 55 to 60% of the printed
       margin within 3 ns after the decision edge.
     - serious
     - A static pre-amplifier, a resistor-loaded PMOS pair on a resistor tail with about 60 fF at its outputs, stands
       between the filter and the latch, whose pair is gated by the pre-amplifier's outputs; the pair is sized so
       that the comparator's offset stays near the bare latch's (Design failures, Comparator kick into the filter).
     - rx_2mv_ripple prints kick_mv, the largest excursion of fp or fn within 5 ns after any clk edge of the frame,
       and the project's own row comparator_kick (at most 50 mV at every corner; 15.3 mV at ff_hot, the largest, in
       the CI run of commit 007568a); tests/test_timing.py holds the measure on synthetic edges.
   * - DR26
     - Every receiver log warned "redefinition of .subckt pfd, ignored", because pfd and its parent edge_pair were
       both listed as library cells.
     - minor
     - The detector lists pfd as the leaf and includes edge_pair as a parent, as ring and copy_path are.
     - a subcircuit defined twice now fails the bench (tests/test_spice.py on tests/cases/subckt_twice.sp), so every
       receiver run in CI checks it.
   * - DR21
     - The model's agreement row compared smaller sides that were different edges: at tt the transistors' lower and
       upper edges were 14.38 and 20.23 MHz from f0 and the model's 15.16 and 14.38 MHz, each edge off by up to 29%,
       the phase between the paths at f0 of the wrong sign and the Adler angles 41 and -29 deg against 27 and -40 deg.
       The push's pole had been chosen from a table scored against the transistors' smaller side.
     - serious
     - The ring model takes the loop phase that stage 1 supplies as the asin of the sensitivity's projection and maps
       it on four stages that each lag atan(f / fp), fp being where they lag pi / 4 at f0, so the same injection
       reaches further up than down. The push is averaged through that stage pole, and the model's block runs
       measure the delay by which the ring's tap buffers and d2s lead the copy path's, which moves the copy output
       (Design failures, Model's lock edges from the wrong law).
     - the lock bench prints both edges, the angles at 60 and 40 MHz and the phase at f0 for the model and the
       transistors, and the project's own rows model_upper_edge and model_lower_edge (each edge within 15%) and
       model_angle_60 and model_angle_40 (each angle within 5 deg) judge them at every corner, beside
       model_lock_range. In the CI run of commit a1e746c the model's
       edges were within 9.7% (upper, tt) and 5.6% (lower, ss_cold) and its angle at 60 MHz within 3.3 deg (ff_hot),
       while its angle at 40 MHz missed by 7.5 and 9.8 deg at tt and ss_cold (4.0 deg at ff_hot), so model_angle_40
       stands in signoff/pending after three recorded attempts (Model, Agreement).
   * - DR24
     - CI took 41 to 48 min on clean clones against the 30 min aimed at, 17 to 20 of them in the faults, because the
       injection-tail fault reran the lock bench at three corners.
     - moderate
     - The injection-tail fault is caught by the injection bench's injection_strength row, which reads the model's
       block runs without the transistors' lock search. The transistor benches trim in six 0.3 us windows from
       0.4 us after the operating point, where seven 0.5 us windows from 1 us had held a window that the search
       never uses and 0.6 us of start-up after the ring already ran, and time seven periods a window.
     - .ci/run prints its time in seconds, and the CPU table of the README is measured in the same run. The CI run of commit a1e746c took 29 min 6 s
       (1746 s), 3 min 38 s of it in the faults, where the patched injection bench gave 7.08, 7.07 and 6.66 MHz of
       injection strength at tt, ss_cold and ff_hot against 14.76, 14.95 and 13.53 MHz. Later runs took 1727 and 1833 s
       with the same work, so the aim is met only while the machine runs at its faster speed (signoff/pending).

The drawn core was read against the matching that the architecture asks for, on its C-only extraction (``signoff
extract signoff/fumir.toml core`` on commit c708ad5, 373 devices and 9.66 pF of wiring in 2494 capacitors). Stage 1
and the copy cell carry 173.8 and 172.0 fF of wiring on their p nodes, the tap buffers and the copy path's buffers
within 1.6 fF of each other, the d2s outputs 15.0 and 14.0 fF (fb and ref) and 15.3 and 14.9 fF (ring_clk and
copy_aux), and the copy node couples to no digital net. The findings below came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The injection pairs' common sources were routed apart and carried 56 fF (ring) and 36 fF (copy cell), so the
       two injected currents met different source capacitance at the carrier.
     - moderate
     - The two nets are routed as a mirrored pair between vss shields, which left 47.3 and 43.9 fF.
     - the core's own row core_phase_f0 (the phase between the tap and the copy output at the trimmed free-running
       frequency, within 16 deg at every corner) and the lock bench's phase_offset_deg.
   * - DR28
     - The d2s inputs couple to the switching nodes of both d2s, the p and n sides unevenly: copyp 325 aF to the
       ring d2s's restoring inverter output and copyn 323 aF to the copy d2s's own, tapn 206 aF to the copy d2s's. A
       1.8 V edge on 325 aF into about 116 fF moves one side of the copy path's 60 to 90 mV output by about 5 mV.
     - minor
     - None taken. The d2s rows sit above the couplings that feed them, and their inputs' trunks pass beside the
       rows of both d2s.
     - the receiver rows on the extracted core (errors and decision margin at every corner and mismatch sample) and
       core_phase_f0.
   * - DR29
     - vbp is one trunk a side across the rows of the loads, not a shielded star from its decoupling capacitor as the
       architecture asks. It carries 70 fF to vss, 51 fF to vdd, 14 fF to vbi and 9 fF to the limiter's second tail.
     - minor
     - Not drawn yet; it stays open.
     - rx_2mv_ripple (50 mV of ripple) and pm_replica at every corner.
   * - DR30
     - The two d2s are mirror images about the cell's axis, each on its own side, not common-centroid with each
       other as the architecture asks.
     - minor
     - Not drawn yet; it stays open.
     - rx_2mv_mismatch (five mismatch samples in CI) and ``make mismatch``.
   * - DR31
     - The replica half cell does not sit inside the ring's array. Its tail is in the tail array on vbn, but its
       pair device and loads are drawn in the limiter's rows beside the replica amplifier.
     - minor
     - Deliberate: in the ring's rows the replica node carried 260 fF of wiring, which took the replica loop's phase
       margin below 55 deg (Design failures, Replica loop margin on the extracted core).
     - pm_replica at every corner, and the headroom bench's load_current_error_pct, the replica's load current
       against the ring's.
