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
     - not built yet (model_ber in the pending list).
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
     - row rx_2mv_ripple; the sweep outside CI is not built yet (crossings in the pending list).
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
     - not built yet (the drawn preamplifier and extracted_preamp_benches in the pending list).
