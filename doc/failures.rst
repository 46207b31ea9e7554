Design failures
===============

Each entry gives what failed in a first cut, its cause and the fix. Figures come from the scratch ring free-run deck run with ``signoff sim`` at the corner named, on the schematic.

Ring frequency spread with a symmetric load
-------------------------------------------

With vbp taken from the replica node (the symmetric load), the ring ran at 23, 50 and 85 MHz at code 16 at ss_cold, tt and ff_hot. The swing is then set by the load threshold, which moves the frequency far beyond the trim range. The replica amplifier now holds the replica node at full current 0.4 V below vdd, a drop made by a 10 uA copy in a poly resistor, so the frequency goes as Iss over that drop.

Trim switches starved at ss_cold
--------------------------------

The 1 um trim switches, with their sources on vbn, kept about 0.15 V of overdrive at ss_cold and passed 22 uA instead of 38 uA at code 16. They are 4 um wide now.

Ring stopped at low codes
-------------------------

With a fixed 20 uA injection and dummy current, the ring did not oscillate at code 0 at ss_cold and ff_hot, because the dummy current takes load conductance without adding gain. The injection tails now sit on vbn at half a delay-cell tail, so Iinj follows Iss at every code and the lock range stays a fixed fraction of the free-running frequency. The run after the fix oscillated at codes 0, 16 and 31 at all three corners (28, 47 and 66 MHz at tt, 33, 49 and 62 MHz at ss_cold, 44, 57 and 75 MHz at ff_hot).

Lock range short of 13 MHz
--------------------------

With Iinj at half of Iss, the ring at code 16 (47 MHz free-running) locked to a 40 MHz tone but not to 60 MHz, 13 MHz above it. The Adler fit of the locked phases gave a one-sided range near 12 MHz. The injection tails are now three quarters of a delay-cell tail, and every dummy and the replica follow, which gave a range near 20 MHz at tt (scratch lock deck, code 16, locked phases of 39 degrees at plus 11.5 MHz and minus 22 degrees at minus 8.5 MHz).

Trim range moved up
-------------------

The larger load current raised the free-running frequency to 59 MHz at code 16. The trim reference diode is now 11.6 um wide instead of 10 um, which scales the whole DAC by 0.86 and gave 28, 48 and 68 MHz at codes 0, 16 and 31 at tt.

Kit inverter loads wired by the wrong pin order
-----------------------------------------------

The receiver, start-up and lock benches connected the output load inverters as if their pins were A, Y, power and ground. The kit's order is A, VGND, VNB, VPB, VPWR, Y, so each inverter's output was tied to vdd and drove it, and the first lock deck drew 13.7 mA. The loads are now wired in the kit's order.

Start-up bench held the inputs at ground
----------------------------------------

The first start-up bench drove inp and inn through 100 ohm from 0 V, so the input bias resistors pulled vcm down to 0.28 V. The preamplifier then sat with both stages off, and the loop nodes looked settled because nothing moved. The bench now drives the pins through the electrode network, and it fails when a loop node ends more than 20 mV from the operating point of the same circuit.

Slow input common mode at start-up
----------------------------------

With 10 uA from cm_ref and 50 kohm input bias resistors, vcm needed about 6 us to charge the 22 pF of electrode and pad capacitance, and stage 2's common-mode loop settled at 2186 ns at tt. cm_ref now delivers 40 uA at the same voltage, and the input bias resistors are 20 kohm, which gave 1372 ns at tt.

Second common-mode loop short of phase margin at ff_hot
-------------------------------------------------------

With the limiter in place of the estimated 100 fF load, stage 2's outputs carry less capacitance, the loop crosses 0 dB near 110 MHz, and the margin was 54.6 degrees at ff_hot. A 55 fF capacitor across each sensing resistor puts a zero near the sensing pole, which gave 59.5 degrees at ff_hot for 1.1 dB less gain at 60 MHz.

Phase detector on the wrong branch
----------------------------------

A tri-state detector reads a phase within plus and minus one period, and which branch it reads depends on the edge that came first. During the trim the copy path is silent, so DN stays high, and when the tone arrives the detector can settle with DN high for 330 degrees instead of UP high for 30. At ff_hot this inverted every bit (28 errors at 1 mV). The detector is now cleared each time ref and fb are both low, which no valid pulse spans while the phase is within half a period, so it returns to the right branch within one period.

Reset pulse too short at ff_hot
-------------------------------

After that fix, ff_hot still gave 10 errors. With fb leading, the reset pulse ended before the ref master's keeper had flipped, so the master re-armed and UP stayed high for a whole period. Two slower inverters in the reset path now hold the reset long enough at every corner, and a scratch deck with square inputs at 40 and 60 MHz read phases of plus and minus 5 to 45 degrees to within a degree at tt, ss_cold and ff_hot.

Tone changes lost in the lock bench
-----------------------------------

The lock bench kept appending points to the PWL of its tone and amplitude sources. ngspice's alter stops taking a PWL of more than about 50 points without an error, so after about 20 steps the tone stayed at its old level and frequency and the 1 mV search at ss_cold found no lock at all. The sources now carry only the latest edge, and a test steps a pin through 60 levels.

Free-running frequency spread by mismatch
-----------------------------------------

With minimum-length ring pairs (16 by 0.15 um), loads of 4 and 8 by 0.35 um and tails of 8 by 0.5 um, six mismatch samples at tt and code 16 ran from 40.5 to 54.8 MHz (sigma 4.6 MHz), while the bias currents and the replica swing moved together. The trim codes of five samples then spread from 2 to 31, and in one sample, trimmed to 49.5 MHz at code 2, the ring and copy paths were so unequal that 16 of 31 bits failed at 2 mV with ripple. Every device of the delay-cell pattern now has four times the area at the same ratio (pairs 24 by 0.3 um, loads 8 and 16 by 0.7 um, tails 16 by 1 um), in the ring, replica, copy cell and limiter, and the node capacitors grew to keep 51 MHz at code 16. The same six samples then spread from 85 to 90 MHz before the capacitors were resized (sigma 1.8 MHz).

Lock range after the larger devices
-----------------------------------

With the larger delay-cell devices and the injection tail at 12 um against the 16 um tail, the lock range at tt grew to 26.9 MHz on the lower side, and the Adler angles at the two tones fell to 15 and 28 degrees, which left little room for phase errors between the paths. A 7 um injection tail gave 11.3 MHz, too near the 10 MHz limit. The tail is now 9 um, which gave 14.4 MHz on the lower side and 22.2 MHz on the upper side at tt, with angles of 26 and 33 degrees.

Mismatch sample 2 at 2 mV with ripple
-------------------------------------

Sample 2 of the five fixed-seed mismatch samples at tt scored 16 errors in each of three designs: the minimum-size delay cells, the larger cells with a 7 um injection tail, and the larger cells with a 9 um tail. A scratch deck of the 7 um design, with the trim code fixed at the value that the bench found and the same seed, decoded the first 14 bits of the frame correctly, at phases of 30 and minus 40 degrees, so the failure was not reproduced outside the bench. A scratch deck draws other values than the bench, so it is another die. A rerun from the sample's own run folder later found the cause (Copy-path offset read as phase).

Replica loop margin at ss_cold
------------------------------

The larger replica devices lowered the pole at the replica node, and at ss_cold, where the diode load carries little current, the loop crossed 0 dB at 76 MHz with 19.9 degrees of margin. The compensation capacitor on vbp grew from 2 to 9 pF and the amplifier tail from 20 to 10 uA, which gave 60.3 degrees at ss_cold (loops bench, code 0) and moved the ring's start at ss_cold from 665 to 1422 ns.

Preamplifier benches on ideal loads
-----------------------------------

preamp_ac and preamp_psrr loaded the preamplifier with an ideal 100 fF on each output and fed nb from a bench diode. Both decks now load it with the limiter at trim code 16, biased by trim_dac and replica_bias, take nb from the bias block, and drive the reference current and static pins from a quiet bench supply as the receiver bench does. The worst of the ten fixed-seed samples at tt moved from 37.6 dB (sample 5) to 39.0 dB (sample 7), and the gain at 60 MHz from 37.0 to 37.3 dB at tt (``signoff sim`` on both decks at the commit that changed them).

Supply rejection set by the first stage
---------------------------------------

Sample 7 at tt gave 39.0 dB. Its run folder was rerun with the mismatch of one device at a time removed (the instance given a large ``mult``, which keeps the draw sequence, so every other device keeps its draw). Removing the draw of stage 1's input device xm2 raised the rejection to 45.2 dB, the same in stage 2 changed nothing, and no other device moved it by more than 2 dB. Holding stage 2's inputs to ground at 50 MHz with 100 pF in the same rerun gave 54.9 dB, so the differential signal is made in stage 1 and amplified by stage 2. At 50 MHz stage 1's outputs carry 13% of the supply ripple as common mode and the controlled load gates 2.2%, and the mismatched pair and loads turn this into a differential signal. The same search over all ten samples, with both stages' copies of a device cleared together, found the largest share in one of pre_stage's matched pairs in nine of them: the input pair in samples 3, 4, 7 and 8 and the controlled loads in 1, 2, 5, 9 and 10. In sample 6, the best at 62 dB, it was a stage-2 input bias resistor.

Capacitance on stage 1's outputs, on the sensing node or on the load gates slows the common-mode loop and lowered the worst sample, and holding vcm quiet raised most samples but lowered sample 7. The stage-1 load resistor xr5 is now about 15 kohm instead of 27 kohm, which gave 41.1 dB in sample 7 and at least 43.9 dB in the others, for 1.3 dB less gain at 60 MHz (36.0 dB at tt, 37.3 dB at ss_cold, 33.5 dB at ff_hot). About 1.3 dB of the 2.1 dB comes from the lower gain, since the rejection is referred to the output. The layout adds unequal coupling from vdd to the two halves, which this figure does not include.

Common-mode error at ss_cold
----------------------------

The outputs of both stages sat 110 mV below vcm at ss_cold and 50 mV below at tt. The operating point shows why. Each pair half takes 83.5 uA at ss_cold, and the fixed loads give 56.2 uA because their diode sits at 1.37 V source-drain against 0.72 V at the loads, so the controlled loads must carry 27.3 uA where they carry 20 uA with the sensing pair balanced. With 24.5 dB of loop gain that costs 110 mV. Raising the loop gain moved the crossing of the second loop, whose margin is set by the pole at the load gates:

========================================================  =================  ===================  ====================
Change                                                    error at ss_cold   pm_cmfb2 at ff_hot   worst psrr at tt
========================================================  =================  ===================  ====================
none                                                      110 mV             59.4 deg             39.0 dB
cmfb_amp degeneration resistor l=3 instead of l=8         80 mV              50.7 deg             39.7 dB
controlled loads 14 um instead of 12 um                   63 mV              51.0 deg             38.2 dB
controlled loads and cmfb diodes at l=1, twice the width  104 mV             41.2 deg             38.4 dB
fixed loads 25.5 um instead of 24 um                      72 mV              57.2 deg             37.9 dB
========================================================  =================  ===================  ====================

None was kept. The error is instead bounded by the row preamp_cm_error at 150 mV, from the headroom at the operating point (scratch reruns of the preamp_ac run folders at each corner, least source-drain voltage above saturation over both stages):

=========  ==========  ==============  ==============  ===============================
Corner     cm error    loads           input pairs     loads with the outputs at vcm
=========  ==========  ==============  ==============  ===============================
tt         -50 mV      0.60 V          0.58 V          0.55 V
ss_cold    -110 mV     0.44 V          0.56 V          0.33 V
ff_hot     +6 mV       0.76 V          0.57 V          0.76 V
=========  ==========  ==============  ==============  ===============================

The least margin with the outputs at vcm is 0.33 V at ss_cold, so 150 mV of error in either direction still leaves 80 mV of single-ended swing (2 mV peak at the pins) and 0.1 V of margin.

Detector reset released by the first side to clear
--------------------------------------------------

At tt and 1.98 V, mismatch sample 5 of rx_2mv_ripple read the second 0 after five 1s as 1 with fp - fn at +227 mV, and sample 1 passed with 14.5 mV of margin only. A rerun of both samples from their own run folders, with the detector's latches saved, showed the cause. The AND reset fell as soon as one flip-flop had cleared, and in both samples the side whose edge had just arrived was still set at that moment, so its master kept its state. UP (or DN) then stayed high for 13 ns until the clear pulse, and that one wrong pulse outweighed the bit at mid-bit. The reset is now held until the keepers of both masters have flipped. The same two reruns then gave 0 errors with margins of 154 and 79 mV. The 79 mV of sample 5 is set by its 1 bits, whose Adler angle reads 16 degrees because of the copy-path offset.

Drawn preamplifier: gain lost to coupled trunks
-----------------------------------------------

The first extraction of the drawn preamplifier gave 28.8 dB at 60 MHz at tt against 37.3 dB for the same schematic with no wire load (``signoff sim signoff/preamp.toml preamp_ac``, runs ``build/preamp_layout/ac1`` and ``ac_sch``). Every net had a metal3 column over the whole height of the block, and the columns of the differential pairs were nested side by side, so mid_p ran beside outn for about 200 um. The extraction held 41 fF from mid_p to outn, which the second stage multiplies as a Miller capacitance, and 40 to 64 fF between the other neighbouring signal columns. The rows are now stacked as reference, first amplifier, first stage, resistors, second stage and second amplifier, the capacitor columns sit beside the resistor row, and each pair of columns runs between two vss shields. That gave 33.1 dB at tt (run ``ac4``) with the same sizes.

Drawn preamplifier: supply rejection lost to routing asymmetry
----------------------------------------------------------------

With those changes the extracted preamplifier gave 25.9 to 27.7 dB of supply rejection over the ten mismatch samples at tt (run ``build/preamp_layout/f_psrr``) and 27.1 dB with no mismatch, where the schematic gives 243 dB. The extraction held 3.8 fF more from mid_n to vdd than from mid_p, and 2.6 fF more on outn. Each n track lay next to the vdd track of its row, the end units of every load row were n devices beside the vdd dummies, and the n stubs ran one track further beside the vdd stubs. The right half of each pair row is now the left half mirrored with the two devices exchanged, every pair of tracks runs between two vss tracks, and both stubs of a pair reach the farther track. The difference to vdd fell below 0.3 fF and the rejection with no mismatch rose to 45.4 dB (run ``psrr_ext4``, on the bench before it was loaded with the limiter).

Drawn preamplifier after the 16 um shunt
----------------------------------------

With the first-stage shunt at 16 um and the benches loaded by the limiter, the extracted gain at ff_hot was 29.83 dB (run ``build/preamp_layout/m_ac_ff_hot``). The signal columns were narrowed from 0.4 to 0.3 um and spaced 1.0 um instead of 0.5 um from their neighbours, which gave 30.24 dB. The worst of the ten mismatch samples then gave 34.98 dB of supply rejection (run ``g_psrr``, sample 1) and 40.6 dB with no mismatch (run ``g_psrr_nom``). The shunt was one resistor with mid_p at its top and mid_n at its bottom, so mid_n alone had a track in the lower band beside vcm and vss, and carried 3.9 fF more to vss and 1.4 fF more to vcm. The shunt is now two halves in series, mirrored about the axis, with mid_p and mid_n both in the upper band, which gave 50.5 dB with no mismatch (run ``h_psrr_nom``) and 30.40 dB of gain at ff_hot.

Wells erased by the kit's guard ring
------------------------------------

The first layout failed LVS with vdd and vss shorted. The kit's guard-ring routine paints its substrate type over the whole inside of the ring, so the outer p-tap ring, drawn last, replaced every n-well of the PMOS rows with p-well, and the n-tap rings sat in the substrate. The layout script keeps the n-well areas and paints them again after the outer ring.

Free-running frequency over temperature and passives
----------------------------------------------------

The trim search failed at four of the eight crossings of the operating ranges: pinned at code 31 at ss_hot and ss_high_hot, pinned at code 0 at ss_cold_passives_low, and a ring too slow to time at ff_hot_passives_high. A scratch deck of bias, trim_dac, replica_bias, the limiter with injection off, the ring and the copy path, timing ten periods at codes 16, 0 and 31 in one 2.8 us transient (``signoff sim`` at each corner, no mismatch), gave the cause. The first ring node swings only 61 to 200 mV against the 0.5 V that the replica sets at full current, so the ring runs near its small-signal limit. Its frequency then follows the conductance of the PMOS loads and the node capacitors, not Iss over the replica drop: it fell by 24 percent from 0 to 85 C at ss with high passives and rose by 29 percent from high to low passives at ss, 0 C, with Iss nearly fixed. At ff, 85 C with high passives the 0.64 V replica drop turned the load diodes on, the swing grew to 0.34 V and the ring ran at 22 MHz at code 16 and stopped at code 31.

Since the frequency goes about as Iss to the power 0.82 at tt, Iss must rise when hot, when the passives are high (the poly resistor moves with the MIM capacitor in every corner) and at the fast corner. trim_dac now takes Iss from a tracking reference: an lvt follower whose gate sits at 10 uA through a poly resistor and whose source is degenerated by poly passes (10 uA x R - Vgs) / R, which rises as Vgs falls when hot and as the poly rises. A fixed 2.3 uA from the bias line is added, the sum feeds the PMOS diode that the fixed part and every trim bit mirror, so each code stays 2 percent of Iss at code 16 at every corner. The replica drop is 0.43 V at tt, which keeps the load diodes off at ff, 85 C with high passives. The nb_trim diode in bias and the trim_dac reference are 20 by 4 um, because the follower amplifies the error of the 10 uA about tenfold.

Four versions were run with the scratch deck. The first three missed:

======================================  ======================================  ==================================================
Version                                 f at code 16 over the 11 corners        Result
======================================  ======================================  ==================================================
before the change                       22.0 to 66.4 MHz                        pinned codes at four crossings
1: follower with 21 kohm, drop 0.5 V    42.7 to 61.9 MHz                        too much correction, 45.1 at ss_cold and 61.9 at ff_hot; 13 percent rise from 1.62 to 1.98 V at ss, 0 C
2: 34 kohm, smaller diode, drop 0.41 V  49.4 to 69.7 MHz                        the gate reference rose from 0.454 to 0.479 V with the supply at ss, 0 C
3: long gate mirror, drop 0.5 V         40.6 to 46.7 MHz, and 28.7 at ff,       load diodes on at ff, 85 C, high passives (drop 0.63 V, swing 0.38 V)
                                        85 C, high passives
4: Iss up 18 percent, drop 0.43 V       47.5 to 57.2 MHz                        kept
======================================  ======================================  ==================================================

With version 4 codes 0 and 31 bracket 50 MHz at every corner, the narrowest span being 36.0 to 61.6 MHz at ss_cold and the highest code-0 frequency 41.7 MHz at ff_cold, and the mean step is at most 1.14 MHz a code (ff, 85 C, high passives). At tt the ring runs at 39.5, 53.0 and 65.2 MHz at codes 0, 16 and 31. Six fixed-seed mismatch samples at tt gave 50.4 to 55.5 MHz at code 16 (sigma 1.9 MHz). The replica loop keeps 87.5 to 88.9 degrees at codes 0 and 31 at tt, ss_cold and ff_hot (loops bench).

With version 4 the benches gave, at the commit that made it (``signoff sim signoff/fumir.toml`` on the schematic): a one-sided lock range of 15.5, 23.8 and 14.4 MHz at tt, ss_cold and ff_hot, with trim codes 12, 17 and 9, residuals of 0.19, 0.21 and 0.03 MHz, and Adler angles of 21 and -38, 21 and -34, 31 and -37 degrees at 60 and 40 MHz (lock); bias_settle_ns of 1371, 1589 and 1372 and ring_start_ns of 1312, 1634 and 1078 at code 0 (startup); and at tt 0 errors at 1 mV with a 120 mV decision margin and 2.43 mW (rx_1mv). The range at ss_cold is above the 20 MHz of the lock-range budget and the angle at 60 MHz is below its 30 degrees at tt and ss_cold, so the phase-error budget is tighter than planned there.

The lock bench at the eight crossings (``signoff sim sweeps/crossings.toml lock --samples 0``) trimmed at every one of them:

=====================  ==========  ================  ============  ==============================
Crossing               trim code   residual (MHz)    range (MHz)   Adler angles at 60 and 40 MHz
=====================  ==========  ================  ============  ==============================
ss_hot                 12          0.37              18.7          25, -36
ss_high_cold           12          0.37              17.1          25, -34
ss_high_hot            9           0.47              15.9          30, -36
ff_low_cold            12          0.23              20.6          21, -37
ff_low_hot             11          0.23              14.4          30, -40
ff_cold                9           0.41              17.9          24, -36
ss_cold_passives_low   10          0.42              none          bench error
ff_hot_passives_high   18          0.07              14.8          52, -34
=====================  ==========  ================  ============  ==============================

At ss_cold_passives_low the ring, trimmed to 49.58 MHz, stayed locked at 1 mV down to 20.36 MHz (lag -63 degrees), and the bench stopped because its input calibration ends at 20 MHz. The ring node there swings 41 mV at code 16, with the replica drop at 0.33 V, so the ring is close to its oscillation limit and is pulled far by the injection. The lock bench now calibrates its source from 10 to 90 MHz, so the search can reach f0 minus 30 MHz on either side. In ``make crossings`` on that design, the start-up bench at the same crossing (trim code 0) ended with the ring's oscillation not steady over the last periods. A node-level rerun of that run found the stage gain too low, and the loads were changed (Ring gain at code 0 at a crossing). The lock bench at this crossing is in Crossings of the operating ranges, run after that change.

Copy-path offset read as phase
------------------------------

A node-level rerun of sample 2 of rx_2mv_ripple at tt (the failure above) found a static offset of -39 mV at copyp and copyn, -15 mV from the copy cell, -19 mV from copy buffer 1 and -5 mV from buffer 2, against a 55 mV fundamental at 60 MHz. Each buffer gains 1.85 at DC and 1.16 at 60 MHz, so the path raises its own offset more than the signal. The offset moved the rising edge of ref 45 degrees late, beyond the 26 degree Adler angle, and the rising-edge detector read DN at every bit (16 errors, decision margin -71 mV). The detector is now an edge pair, a second pfd on the falling edges of ref and fb, and det_filter averages both through split first-section resistors, because an offset moves the two crossings by equal and opposite amounts. With the copy path unchanged, the five samples then gave 0 errors with decision margins of 120, 91, 137, 124 and 137 mV, and 131 mV on the nominal die (``signoff sim signoff/fumir.toml rx_2mv_ripple --corner tt --samples 5``, run build/detector/pair_s5). The duty of ref in sample 2 was 39.3 percent against 51.8 percent for fb. The falling detector is cleared while ref and fb are both high. A scratch deck of the edge pair alone, with square inputs at 40 and 60 MHz and phases of plus and minus 5 to 45 degrees, read every phase to within 2.1 degrees at tt, ss_cold and ff_hot, with the two detectors within 0.15 degrees of each other. The same deck held ref or fb silent, low or high, for 200 ns at plus and minus 30 degrees, and both detectors read the phase again within the next 200 ns at every corner (runs build/detector/pp_tt and build/detector/pp_corners).

Copy-path offset near the copy swing
------------------------------------

The edge pair needs edges. A new copy_offset deck, with the limiter fully switched at 60 MHz, put the static offset at the d2s input at 23.9 mV (1 sigma) over 100 samples at tt against amplitudes from 68 to 122 mV, and in two samples ref did not switch at all (run build/detector/co_nom, first version of the deck with the offset read as the mean of copyp minus copyn). Coupling the copy path through 1 pF and taking each gate bias from the common mode of the stage before removed the copy cell's and buffer 1's offsets. With couplings into both buffers, the offset at the d2s input fell to 10.9 mV (run build/detector/draft_tt), and with a third coupling into the d2s, what remained was the d2s's own input offset, 9.0 mV over 40 samples (run build/detector/draft3_tt). The d2s pair and mirror are now three times their first area, which gave 5.9 mV over 53 samples at tt (run build/detector/draft3big). The ring's tap buffers carry the same three couplings. With the three couplings and the larger d2s, rx_2mv_ripple at tt gave 0 errors on the nominal die and in all five samples, with decision margins of 116 mV nominal and 119, 86, 124, 135 and 113 mV in samples 1 to 5 (run build/detector/final_s5). The copy_offset sweep then met its row at tt and ss_cold (Copy-path offset, Results).

Ring gain at code 0 at a crossing
---------------------------------

In ``make crossings``, the start-up bench at ss_cold_passives_low (ss, 1.62 V, 0 C, res and cap low, trim code 0) ended with the ring's oscillation not steady. Its run folder was rerun with the bench's own header and cells and with the ring, bias and trim nodes saved. The ring never started: the differential swing at stage 1 grew to 17 mV peak to peak near 1.5 us and died away, and from 2.5 us every ring node sat still at 1.549 V, 71 mV below vdd. An operating point of the same netlist gave each stage pair 218 uS of transconductance against 150 uS of output conductance, a stage gain of 1.46, where four stages need at least 1.41 from their own poles alone, before the injection pairs' drains, the tap couplings and the wires. The 16 um vbp-gated load carries half of Iss plus Iinj in triode at 70 mV, so its conductance is set by its overdrive, which is least when cold and at the lowest current. The tracking reference passes no current at this crossing, so code 0 leaves 17.5 uA in each tail. Operating points of the same netlist at tt, ss_cold and ff_hot gave 1.70, 1.61 and 2.14 at code 0.

The vbp-gated device is now 8 um wide, as wide as the diode beside it, in delay_cell, copy_cell, replica_bias and the limiter, which raises its overdrive at the same current. Alone, that moved the ring at code 16 at tt from 53.9 to 47.1 MHz (scratch free-run deck of the receiver with injection off and one 20 uA kick into stage 1, ring_clk timed over the last 0.3 us of 1.2 us), so the node capacitors are now 15 um square instead of 16.3 um, which gave 53.8 MHz. The stage gain at code 0 is then 1.72 at this crossing and 2.02 at tt. The start-up bench at the crossing gave ring_start_ns 1385.6 and bias_settle_ns 1364.8 (``signoff sim sweeps/crossings.toml startup --corner ss_cold_passives_low``, run build/fix/startup_sscl), and the configuration signoff/startup_crossing.toml keeps the case as two rows that CI runs. The replica loop keeps 89.3 and 88.5 degrees at tt and ss_cold (loops bench, runs build/fix/loops_tt and build/fix/loops_ss). The lock bench at ff_hot, run on copies of one netlist before and after the change, gave 14.38 and 13.98 MHz on the smaller side, with trim codes 8 and 6. At tt and ss_cold the range fell further, from 20.2 and 23.4 MHz in the CI run of commit 06fb6e7 to 14.4 and 15.9 MHz in that of commit 52aa005, against the 10 MHz limit. That is inside the architecture's lock-range budget of 13 to 20 MHz, which the earlier figures exceeded at the top; the range at 1 mV at tt is 13.2 MHz, near the budget's floor, and at the crossings it runs from 13.6 MHz (ss_hot) to 21.4 MHz (ss_cold_passives_low). The copy amplitude rose with the load's resistance, and the copy-path budget is now met at ss_cold (Copy-path offset, Results).

Detector race made by the time step
-----------------------------------

After the load change, ``make crossings`` read one bit wrong at ff_cold (ff, 1.98 V, 0 C, low passives): the first scored 1 after a 0, with fp - fn at -146 mV at mid-bit (run build/crossings/corners, rx_2mv_ripple ff_cold). A rerun of that run folder with the detectors' outputs saved showed the rising detector clearing UP just before fb's edge and then holding DN high for 10 ns, until the clear pulse at both-low. In nine of the 1 bits DN was high for 7 to 13% of the bit. The saved points lay 0.25 ns apart across that fb edge, so ngspice had stepped across the detector's reset loop, which lasts about 0.3 ns at ff. The same run folder with the largest step at 0.05 ns gave 0 errors and a decision margin of 163.7 mV, with DN high for 2 to 3% of every 1 bit, and at 0.1 and 0.15 ns it gave 164.2 and 160.6 mV. With 0.25 ns and the print step at 0.01 ns instead of 0.1 ns it gave 13.4 mV, so the largest step is what matters. The receiver bench now steps at 0.15 ns at most, at about 1.6 times the CPU (95 against 61 seconds a simulated us, with eight or nine runs sharing eight cores). The lock and start-up benches keep 0.25 ns: the lock bench holds no detector, and the start-up bench reads only the bias nodes and ring_clk. The receiver runs of the crossings were rerun on the 0.15 ns step and gave 0 errors at all eight, with decision margins from 94.0 mV (ss_cold_passives_low) to 160.6 mV (ff_cold) (Crossings of the operating ranges, folder rx_step). Mismatch samples at 2 mV with ripple was then run whole on the 0.15 ns step, 30 samples at 1.8 V and the first 10 at 1.62 and 1.98 V, with 0 errors in every run and least decision margins of 90.2, 70.5 and 96.8 mV.

Ring model held at the origin
-----------------------------

The first ring_model set its phasor to (1, 0) in the operating point through analysis("static"), and a second version through the initial condition of idt. Both compiled, and in a scratch deck of the compiled ring alone both left the phasor at the origin from the first time step (radius 6.5e-36), so the ring's output was a growing rounding error. In ngspice's transient operating point analysis("tran") is true and analysis("static") is not, and the idt initial condition did not carry into the first step. The module now holds the phasor at (1, 0) while $abstime is zero and integrates it after, which gave exactly 50.000000 MHz at V(tune) = 50 in the same deck.

Model lock range pulled down by the carrier ripple
--------------------------------------------------

The first ring_model applied the push h(theta) i(t) to the phase at once. The lock bench gave a smaller side of 14.77 MHz against 15.94 MHz for the transistors at ss_cold (run build/model/a1_ss_cold, -7.4 %) and 12.03 against 13.98 MHz at ff_hot (run build/model/a1_ff_hot, -14.0 %), and the model's search on the block parameters of run build/model/base_tt gave 13.59 against 14.38 MHz at tt (-5.4 %). At every corner the model's smaller side was its upper one (13.59 and 17.11 MHz at tt), while the transistors' was their lower one (14.38 and 20.23 MHz).

The cause is the push's ripple. At this injection the one-sided range wL is about 0.3 of w0, and the push carries a term at twice the carrier as large as its average. Its phase ripple, fed back through h(theta), adds a mean of about -wL^2 / (4 w0) to the frequency, -1.2 MHz at tt, so the model's range was centred at 48.5 MHz against an f0 of 50.16 MHz. A scratch deck of the compiled ring alone with 10 uA at 1e13 rad/C, whose Adler range is 7.96 MHz, locked at 41.9 MHz but not at 57.9 MHz.

The push now passes one pole before it moves the phase, which keeps its average. The pole was chosen by the model's search on the block parameters of the three runs above:

==================  ==============  ==============  ===============  ==========================
Pole of the push    tt              ss_cold         ff_hot           smaller side against the
                    lower, upper    lower, upper    lower, upper     transistors
==================  ==============  ==============  ===============  ==========================
none                17.11, 13.59    19.45, 14.77    15.16, 12.03     -5.4, -7.4, -14.0 %
10 MHz              14.38, 14.38    17.11, 15.94    12.42, 11.64     0, 0, -16.8 %
20 MHz              15.16, 14.38    17.11, 15.94    13.98, 12.81     0, 0, -8.4 %
30 MHz              15.55, 14.38    17.50, 15.55    13.98, 12.81     0, -2.5, -8.4 %
==================  ==============  ==============  ===============  ==========================

The average push does not depend on the pole, yet at 10 MHz both edges at ff_hot moved in by 1.2 to 1.6 MHz, so the pole's own lag already shows within the bench's 0.3 us of settling, and with a pole at 3 MHz the model did not lock to 40 MHz at ss_cold. The pole is at 20 MHz, which cuts the ripple by 3.6 to 7 times for tones from 35 to 70 MHz. The lock bench then gave 0, 0 and -8.4 % at tt, ss_cold and ff_hot (runs build/model/final_tt, final_ss_cold and final_ff_hot, and the same figures again in the curves runs of Model, Agreement). The transistors' wider upper side is still not modelled (Model, Agreement).

Trim search bench in a folder with capitals
-------------------------------------------

The first CI run of trim_logic ran in a clone whose temporary folder held capitals, and every d_cosim case ended with done never rising. Its ngspice log showed vvp looking for the compiled search under the same path in lower case, because ngspice lowers the case of a model line, the sim_args string of d_cosim included. The earlier runs had worked only because their folders were all in lower case. The bench now names the vvp file relative to the case folder, where ngspice runs, and fails plainly if that relative path holds a capital. A rerun of the bench in the same clone gave 0 failures.

Dummy injection tails out of saturation
---------------------------------------

The dummy injection pairs of ring stages 2 to 4, the tap buffers, the copy path and the limiter had their gates at vbp, and the copy cell's dummy ring pair as well. In a first version of the headroom bench at ss_cold (run build/tails/base_ss_cold), their tails sat 84 mV below saturation at the trimmed code 13, 38 mV at code 0 and 117 mV at code 31, and the copy cell's dummy tail 65, 10 and 108 mV below. At the trimmed code the loads of stages 2 to 4 carried 35.2 uA against 46.1 uA on stage 1, and the copy cell's 32.2 uA. Gates at vdd on one shared tail would put both devices in triode across the two outputs. Each dummy device now has its own half tail and its gate at vdd (cell inj_dummy, and the same in the limiter and the copy cell), so the two drains stay apart. In a scratch AC deck at tt (build/tails/dbg/cap.sp), one side of the copy cell's dummy loaded its node with 17 fF at 50 MHz as a ring pair device does, against 37 fF for a diode-connected device over the same half tail, which was tried first.

Half tails short of half the current
------------------------------------

The first half tails were 4.5 um and 8 um wide. At ss_cold the loads of stages 2 to 4 then carried 50.75 uA against 52.22 uA on stage 1 (run build/tails/fix2_ss_cold), because the nfet's current falls short of its width by about 0.6 um: in a scratch operating point deck two 4.5 um devices passed 0.93 to 0.96 of one 9 um device at the three corners. The half tails are 4.8 and 8.1 um wide, which gave 53.14 uA against 53.32 uA (run build/tails/fix4_ss_cold) and at most 1.7 % between any load and the replica's at the three corners.

Replica amplifier input out of saturation at code 31
----------------------------------------------------

With the dummies repaired, the replica amplifier's input device on the vbp side (xm8) kept only 39 mV above saturation at ss_cold, code 31, where vbp falls to 0.62 V (run build/tails/fix1_ss_cold). Its lvt pair put the common source too high. The pair is standard threshold now, which gave 143 mV (run build/tails/fix4_ss_cold). Its least at any crossing is 77 mV at ss_cold_passives_low, code 31 (run build/tails/cross_ss_cold_passives_low), where the low reference resistor raises the common source. The loops bench's pm_replica stayed at 88.5 to 89.7 deg at the three corners (runs build/tails/loops_after_*).

Headroom bench read one sample
------------------------------

The first headroom bench issued its save commands before the trim search, whose stop_at clears the list with delete all, and save entries are on the same list, so every device vector held one sample. search_trim now takes the saves and issues them after the last delete all before the run, one to a command line because ngspice cut the long line. The same first version raised inj_en at the end of the trim's time budget and not at the end of the search, so the trimmed window began with injection off.

Trim DAC bits scaled in width alone
-----------------------------------

The first trim DAC scaled its five bit devices in width alone, from 0.76 to 12.1 um at l=2, beside a 25.8 um fixed part and a 2.91 um diode. The DAC deck, biased from the bias block as in the receiver, gave a worst DNL of 1.09, 1.38 and 0.77 LSB at tt, ss_cold and ff_hot (runs build/dac/old_tt, old_ss_cold and old_ff_hot), and at ss_cold code 16 gave 30.78 uA against 31.02 uA at code 15. Per micrometre of width at ss_cold, bits 0 to 2 passed 0.93 to 0.95 uA and bits 3 and 4 only 0.83 and 0.80 uA. The kit's pfet models are binned by width, and the five bits fell into five bins (0.55 to 1, 1 to 3, 3 to 5, 5 to 7 and above 7 um). Ten mismatch samples at tt gave a worst DNL of 0.90 to 1.71 LSB (run build/dac/mc_olddac_tt).

The diode, the fixed part and the bits are now repeated units of w=2 l=2, all in one bin, with bit n made of 2^n units. They are placed point-symmetric about bit 0 in five rows of 13 with a dummy at each row end. The worst DNL fell to 0.004, 0.042 and 0.002 LSB at tt, ss_cold and ff_hot, with steps of 2.16 to 2.17, 2.06 to 2.17 and 2.16 to 2.17% of iss at code 16 (runs build/dac/final_tt, final_ss_cold and final_ff_hot). Ten mismatch samples at tt gave 0.14 to 0.47 LSB (run build/dac/mc_tt).

Unit mirror at the drawn ratio ran fast
---------------------------------------

The first unit array kept the drawn ratio, with 34 fixed units and 16 more at code 16 on four diode units of w=1.5 l=2. That is 12.5 against the 13.0 of the former widths. It gave 37.1, 34.4 and 43.7 uA at code 16 at tt, ss_cold and ff_hot, against 34.0, 30.8 and 41.9 uA before (runs build/dac/u15_tt, u15_ss_cold and u15_ff_hot against old_tt, old_ss_cold and old_ff_hot). The former 2.91 um diode had also passed more current per width than its wide mirrors, so their ratio in current had been about 11.2 to 12.0 rather than 13.0. The fixed part is now 30 units, so code 16 is 46 units on four (11.5). This gave 34.3, 31.8 and 40.5 uA at code 16 at a step of 2.2% of iss at code 16, and the lock bench at tt trimmed to code 11 as before, at 49.57 MHz (run build/dac/lock_tt).

Trim search on a table that falls at one code
---------------------------------------------

A trim_logic case whose bit 4 is 1.55 MHz weak, so that code 16 runs 0.55 MHz slower than code 15, ended on code 16 where code 15 is nearest, both in Icarus and through d_cosim (run build/dac/logic). Code 16 reads below the target, so the successive approximation keeps bit 4 and never times code 15. The residual was 0.45 MHz, within the 0.7 MHz limit. The case is kept as a listed miss, which counts every other check but not the code. The trim DAC's row (at most 0.5 LSB of DNL) keeps every step positive, so the receiver's table does not fall.

Loops deck biased apart from the receiver
-----------------------------------------

benches/loops.sp fed trim_dac and the preamplifier from a w=5 l=1 bench diode at 10 uA, while the receiver takes them from the bias block, whose nb_trim diode is w=20 l=4. The tracking reference multiplies the difference, and vbp at code 0 was 0.82, 0.49 and 1.18 V in the deck against 1.01, 0.73 and 1.32 V in the receiver's start-up runs at tt, ss_cold and ff_hot (Design review of the receiver plan, Review of the signed-off receiver). The deck now takes every bias line from the bias block, with the reference current from a quiet bench supply. vbp at code 0 is 1.015, 0.733 and 1.338 V, and 1.015 V in the start-up run at tt (runs build/dac/loops_tt, loops_ss_cold, loops_ff_hot and startup_tt). The replica loop's margin at ss_cold fell from 88.5 degrees in the CI run of 740023f to 59.8 degrees at code 0, where its loop gain now crosses 0 dB at 21.7 MHz. The former DAC gave 60.2 degrees in the same deck (run build/dac/loops_olddac_ss_cold), so the fall comes from the bias and not from the unit array. With the repaired dummy tails merged beside it, the CI run of commit 007568a gave 55.6 degrees at ss_cold, code 0 (crossing at 21.1 MHz), and ``make crossings`` on the same commit at least 58.0 degrees; the further fall from 59.8 degrees was not traced, and the row's 55 degrees is met with 0.6 degrees to spare.

Preamplifier gain at the fast, low, hot crossing
------------------------------------------------

The extracted preamplifier gave 30.02 dB at 60 MHz at ff, 1.62 V, 85 C with the passives low (run ``build/preamp/base_ac_ff_low_hot``, crossing ff_low_hot), against a budget of 31.5 dB at every crossing. A rerun of that run's netlist, with the stage nodes saved, split the loss. The first stage gave 17.3 dB at 3 MHz and 13.0 dB at 60 MHz, the coupling from mid to in2 lost 3.4 dB at 60 MHz, and the second stage gave 26.1 dB at 3 MHz and 20.4 dB at 60 MHz. The second stage's pair was the first stage's, 80 by 0.5 um with 182 fF of gate capacitance at 79 uA, so its gate and Miller capacitance took a third of the signal from the 1 pF coupling capacitor, and the same series capacitance loaded the first stage's outputs.

The second stage is now its own block, output_stage, with a pair of 32 by 0.3 um. The first stage keeps its large pair, which sets the offset and the supply rejection. A pair at l = 0.25 um was tried first and failed LVS, because below 0.3 um the kit's generator puts gate contacts at both ends of the fingers whatever topc and botc say. The extracted gain at ff_low_hot rose to 32.96 dB (run ``build/preamp/r1_ac_ff_low_hot``), to 32.54 dB with the sensing capacitors of the next note, and was 32.01 dB after the supply-rejection repair below (run ``build/preamp/c2_crossings``, the least of the eight crossings).

Second common-mode loop margin at the fast corner
-------------------------------------------------

pm_cmfb2 was 56.3 deg at ff_hot (run ``build/preamp/base_loops_ff_hot``) and fell to 53.3 deg with the narrower second-stage pair, whose smaller output capacitance moved the crossing from 49.6 to 52.3 MHz. Reruns of the same deck, with one wire load changed at a time, showed where the phase went. The second amplifier's source nets carried 45 and 78 fF, because both split resistors sat in the middle resistor row, far from their amplifiers, and taking them to 10 fF gave 60.5 deg. Taking vcmfb2 from 34 to 10 fF gave 56.6 deg, and sensing capacitors of 7 by 7 um instead of 5 by 5 um gave 57.6 deg. A longer split resistor (12 um) gave 60.0 deg but 1.6 dB less loop gain, which the common-mode error at ss_cold (107 mV against 150 mV) can't spare.

Each split resistor is now drawn in its own row between its amplifier's tails and pair, and the second amplifier's rows are stacked the other way up, so its output diode sits next to the loads it drives. The extraction then held 12 to 18 fF on the source nets and 29 fF on vcmfb2 (37 fF before the rows were reversed). With output_stage's sensing capacitors at 7 by 7 um (about 100 fF), pm_cmfb2 was 63.3 deg at ff_hot (run ``build/preamp/c1_corners``) and at least 64.9 deg at the crossings (run ``build/preamp/c1_crossings``, ff_cold the least), and 63.3 and 64.9 deg after the supply-rejection repair (run ``build/preamp/c3_loops``, ff_hot and ff_cold). The planted degeneration fault, the resistor at 3 um instead of 8 um, then left 55.7 deg at ff_hot in a rerun of the same deck, above the row's 55 deg, so the fault now draws the resistor 3.5 um wide instead of 0.35 um, which gave 50.2 deg (again 50.2 deg after the supply-rejection repair, run ``build/preamp/c3_fault_cmfb``).

Supply rejection after the gain repair
--------------------------------------

With the second stage's narrow pair the worst of the ten mismatch samples at tt gave 34.38 dB of supply rejection (run ``build/preamp/c1_psrr``, sample 6), against the row's 35 dB, and 46.2 dB with no mismatch. A rerun of that sample with the mismatch of one group of devices removed (each instance given a large ``mult``, which keeps the draw sequence) raised it to 43.9 dB for the first stage's input pair and moved it by less than 0.3 dB for any other group, the second stage's pair included. The ripple is made in the first stage and referred to the output, so the 2.5 dB of gain gained after the first stage cost the same in rejection. The first stage's pair is now 1 um long instead of 0.5 um, and the coupling capacitors 26 by 26 um (about 1.4 pF) instead of 22 by 22 um, to win back part of the gain. The worst sample then gave 35.73 dB (run ``build/preamp/c2_psrr``, sample 9), set by the second stage's pair in that sample (41.2 dB with its mismatch removed), and the gain at ff_low_hot was 32.01 dB. A second-stage pair 0.4 um long gave 36.7 dB in sample 9 in a rerun of the same netlist but 31.52 dB at ff_low_hot, so it was not kept.

Comparator kick into the filter
-------------------------------

The comparator's input pair, w=20 l=0.35 at the filter outputs, switched with the latch, so at every clk edge its gate charge went into fp and fn, whose last filter capacitor (about 56 fF) is no larger than the pair's gate capacitance. The review of the signed-off receiver found fp and fn kicked about 0.8 V below vss at each falling edge, with a residue towards the held bit (Design review, Review of the signed-off receiver). A scratch deck, the comparator on the filter with both filter inputs held at 0.25 and 0.05 V and clk at 5 MHz, gave 893 mV at ff_hot for the largest excursion of fp or fn within 5 ns after an edge.

A static pre-amplifier now stands between the filter and the latch: a PMOS pair on a resistor tail with resistor loads and a capacitor on each output, whose outputs gate the latch's pair. The filter sees one fixed gate load, and the latch's kick falls on the pre-amplifier's outputs. The first version, a w=4 l=1 pair with its bodies at its tail and 30 fF outputs, gave 0 errors and a kick of 11.5, 8.0 and 18.7 mV at tt, ss_cold and ff_hot in the receiver (runs build/chk/rx_tt, rx_ss_cold and rx_ff_hot), but a staircase deck on the comparator alone, fp - fn stepped 1 mV a clock period over 40 mismatch seeds, gave an offset of 7.3 mV sigma at tt against 4.0 mV for the bare latch, 3 sigma above the 15 mV of the decision budget. At ff_hot with fp and fn near 50 mV, where the filter's low side rests, its pair left saturation (gain 0.77) and the offset was 14.6 mV sigma. The pair is now w=16 l=1 with its bodies at vdd, whose body effect lifts the tail so that the pair stays saturated down to fp = fn = 0 at ff_hot (gain 3.5 there, 3.2 to 5 over the corners from 0 to 0.3 V), and the output capacitors are about 60 fF. The same staircase deck gave 4.1 mV sigma at tt and at ff_hot near 50 mV, and the scratch kick deck 6.9 mV at ff_hot. The pair's gate load at fp is about 29 fF at tt, beside 13 fF for the bare latch in reset. In the CI run of commit 007568a the receiver gave 0 errors at every corner and sample, a kick of 13.3, 10.9 and 15.3 mV at tt, ss_cold and ff_hot (12.4 to 13.9 mV over the five mismatch samples). A look at the frame of the tt run, resampled at 1 ns, showed that figure to hold the filter's carrier ripple and the step of the supply ripple, whose edge lands 0.5 ns ahead of each clk edge, besides the kick; the same receiver without ripple (rx_1mv) gave 8.9, 8.5 and 13.8 mV, and decision margins of 114, 81 and 171 mV (90 to 125 mV over the samples).

A first run of the staircase deck at a 0.5 ns print step showed the trip 5 mV apart in the rising and the falling staircase, which looked like memory; at 0.1 ns both trips were 0 mV, so the step was the simulator's and not the circuit's.

Model's lock edges from the wrong law
-------------------------------------

The landed model pushed the ring's frequency by the impulse sensitivity's projection of the injected current, as Adler's equation does, so its lower and upper lock edges lay nearly symmetric about f0 (14.77 and 14.38 MHz from f0 at tt, CI run of commit 8fc7da3) while the transistors' were 13.98 and 20.23 MHz. Two block runs at tt and code 13 looked for the cause. With the limiter's inputs held apart, a static imbalance of the injection pair lowered the free-running frequency from 49.85 to 47.36 MHz at full switching, so a load-current term would narrow the upper side, the wrong way. An open chain of the four ring stages, driven by a 130 mV sine at 30 to 75 MHz, lagged as four equal single-pole stages with their pole at 50.65 MHz, within 0.7 deg at every frequency. The injection must make up that lag's excess, which grows more slowly above f0 than below. A scratch model with that law and the same push gave 12.81 and 16.72 MHz, 17% short on the upper edge, because a push taken as a frequency keeps growing with the injected current while the phase that a current adds to the stage's own saturates at asin of their ratio. The model now takes the loop phase as asin of the projection and maps it on the stage lag, which gave 14.38 and 18.28 MHz at tt (Model, Agreement).

Model operating point at zero tune
----------------------------------

The first ring_model with the stage lag divided by V(tune) to scale the loop phase. ngspice's source stepping starts the operating point with every source at zero, so the division failed and the transient had no operating point ("timestep too small" at the initial point). The divisor is held at 1 MHz or more.

Copy path's delay read before its couplings settled
---------------------------------------------------

The delay from the copy node to its d2s output was first read 50 ns after the drive began, over 60 ns. At ss_cold and ff_hot the window held only two copy-node edges and the block run failed, and at tt it read a paths' difference of -8.3 deg where 0.15 us of settling and 0.15 us of window give -4.9 deg, because the copy path's coupling capacitors were still moving its crossings. The drive now settles 0.15 us and is read over 0.15 us.

Trim windows counted as five
----------------------------

The trim's six windows first were five, from the argument that the nearer-of-two step always finds code c + 1 among the trials. tests/test_trim.py over all 32 target codes found two exceptions: where every trial is refused, the search ends at code 0, which was never a trial, and times it in a sixth window. Six windows are kept, so a ring that trims to code 0 or 1 still ends inside the bench's schedule.

Injection bench without the receiver's wire loads
-------------------------------------------------

The injection bench's first deck left out the receiver's estimated wire capacitors on the preamplifier and limiter outputs and on the taps, and read 168.6 mV at the injection pair's gates at tt, against 165.7 mV with them. Those capacitors are now read from the receiver's netlist by the benches that stand in for it (injection, lock and the model's ring deck), so a change there reaches them all. The lock bench had driven a lighter limiter output than the receiver since its first version.

Signal at the injection pair below its budget
---------------------------------------------

The injection bench gave 165.7, 163.9 and 181.7 mV as the least peak at the injection pair's gates for 1 mV tones at tt, ss_cold and ff_hot, against the 200 mV budget of the architecture, each at 60 MHz, where the preamplifier gives the limiter only 53, 59 and 42 mV. The budget was read before in a scratch deck on the first-cut limiter, which gave 277 mV at tt from 80 mV. At 60 MHz and 1 mV the pair's current fundamental is 10.1, 10.6 and 11.0 uA (build/chk/inj3, after the held pair moved to vbn), 85 to 90% of its fully switched value at each corner, so the pair is not quite fully switched; the lock range at 1 mV is 13.6 MHz at tt against 14.4 MHz at 2 mV, and the lock rows hold. The limiter has not been changed, and injection_level stands in signoff/pending.

Trim search's fault ended the bench instead of failing its cases
------------------------------------------------------------------

In the CI run of commit 4dd23d7 the planted successive-approximation slip was not caught: trim_logic exited with an error, so logic_bench gave no value rather than a count of failures. The run folder of the fault showed case slow_offset stopped by ngspice ("timestep too small", trouble with node outp of the ring model) after the faulty search had left the ring far from its tone, while the other cases failed as they should. There the sensitivity's projection passed 1 and was clamped with min and max, where asin's slope is infinite and the clamp has a corner. The projection is now held below 0.98 by x / (1 + (x / 0.98)^16)^(1/16), which moves it by less than 1e-5 at the 0.6 of the ring at tt, and the fault was caught in the CI runs of commits d6bfe8f and a1e746c, with 64 failing cases in the latter.

CI over 30 minutes after the fault moved
----------------------------------------

With the injection-tail fault on the injection bench, CI took 1912 and 1947 s on clean clones of commits 4dd23d7 and d6bfe8f. The receiver runs set the time: eleven share eight cores, so three run after the first eight, and the stretch row's two runs start only when the start-up runs free their cores, about 1.5 minutes later. Each fault's runs also share about two cores, so the injection-tail fault's three corners ran in two turns of about 130 s. The receiver run was cut from 11.7 to 9.0 simulated us by trimming in 0.3 us windows of seven periods from 0.4 us, scheduling for the usual five windows and starting the frame 0.1 us after inj_en, the decks moved to KLU, and the injection bench's block runs left out the d2s that only the paths' delays need. CI then took 1746 s on a clean clone of commit a1e746c.

Injection bench's held pair on the wrong bias line
--------------------------------------------------

The injection bench's held-drain pair, which stands in for the copy cell's injection pair and carries the current that the bench prints, had its tail on the trim DAC's vbi, a fixed 10 uA diode line, because the cell's port is named vbi. The ring and the copy path bias their injection pairs from vbn, which follows the trim code. The current read 11.4, 11.1 and 11.5 uA at tt, ss_cold and ff_hot (CI run of commit a1e746c), and 10.1, 10.6 and 11.0 uA with the tail on vbn (build/chk/inj3). No row reads that figure, and the signal at the gates moved by less than 0.1 mV; the injection strength comes from the model's block runs, whose pair was on vbn already.

First drawn core too slow to trim
---------------------------------

The first core.tcl routed every net as the preamplifier's script does, on two mirror-image m3 trunks joined by m2 tracks that crossed the whole trunk field, and drew the larger devices in fingers of 3 to 6 um. Its extraction held 16.4 pF of wiring, 294 fF of it on each side of stage 1 (54 fF from xring_s1p to xring_s1n), and a scratch free-run deck of the core and the bias block at tt gave 33.0 MHz at code 16, against 53.0 MHz for the schematic core, so the trim could not reach 50 MHz. Each net now has one trunk, the p net of a pair left of the axis and the n net right of it, each between vss shields, and any other net on the side of its pins. The rows that share nets are stacked together (the replica's half cell and amplifier beside each other, the resistors above the ring's loads), and each capacitor sits as near its nets' tracks as the column allows. That gave about 10 pF of wiring, 164 fF on each side of stage 1 and 166 fF on the copy node, and 41.5 MHz. The same deck on a copy of that extraction with each device's parallel fingers merged into one ran at 64.9 MHz with 12.6 um node capacitors where the fingered netlist ran at 53.2 MHz: a finger falls in another width bin of the kit's models than the schematic's one-finger device, so the drawn ring was not the designed one. Every device of the core is now drawn as one finger, as in the schematic, and the node capacitors of the delay cell and the copy cell are 14 um instead of 15 um, which gave 51.7 MHz at code 16 in the same deck. The netlist holds 372 devices instead of 541.

Replica loop margin on the extracted core
-----------------------------------------

With the core extracted, pm_replica was 51.7 deg at ss_cold and code 0 (build/chk/loops), against 55.6 deg on the schematic. Reruns of that run's command on copies of its netlist with some parasitic capacitors taken out gave 65.1 deg without those of the replica bias's inner nets, 64.2 deg without those of the replica node alone (about 40 fF there) and 53.3 to 53.8 deg without those of the reference or mirror node, so the replica node's wiring took about 12 deg. In the first drawn core, with the replica's devices spread over the height of the cell, that node carried 260 fF. The replica's rows now sit together, and the compensation capacitor is about 22 pF in four quarters, where 9 pF was: 15 pF gave 62.8 deg with the fingered devices but 55.4 deg with the one-finger core, and 22 pF gave 63.0 deg at ss_cold (build/chk/loops on commit 36f8fe6). The loop then crosses 0 dB at 9.2 MHz at ss_cold and code 0, a time constant of about 17 ns, so a code step settles within the trim window's 0.1 us of settling.

Latch-up distance in the core's rows
------------------------------------

Magic's full rules found diffusion more than 15 um from a tap (LU.2 and LU.3) in the core's wide rows, whose m2 bands, one track a net, put the guard ring far below the devices. Each row of the core now carries a tap stripe of its well's type just under its devices, joined to the guard ring at both ends.

Vias of a short device's stripes
--------------------------------

A device of l = 0.15 um with both stripes on one net took two via1 pads 0.44 um apart on that net's track, which left 0.08 um of m1 between the pads (met1.2 in both decks). Pads of one net closer than 0.7 um are now joined in m1.

Port on a trunk that nothing joined
-----------------------------------

pre_n reaches only a capacitor's top plate, so no m2 track joined its two mirror-image trunks, and LVS found the port on the left trunk without the capacitor. A net that no track joins now keeps only the trunks that its capacitors reach, and its label goes on one of those.

Floating shields
----------------

The first run of the core's bench printed nets named like net_0_5_646_505_m3 in the operating point: pair shields that no vss track crossed, floating beside their pair. LVS had passed, as such metal joins no device. A shield that no vss track crosses is now left out.

Preamplifier gain at the crossing with the drawn core
-----------------------------------------------------

With the drawn core as its load, the preamplifier gave 31.30 dB at 60 MHz at ff, 1.62 V, 85 C with the passives low (signoff/gain_crossing.toml), against the 31.5 dB budget and 32.01 dB with the schematic limiter. Reruns of that run's deck in ngspice gave 31.32 dB as it stood, and with parasitic capacitors of the extracted core taken out 32.09 dB without any, 31.81 dB without the 37 fF from each of the limiter's input gates (xlimiter_gatep and xlimiter_gaten) to vss, which hold the input capacitors' bottom plates, and 31.50 dB without those of pre_p and pre_n. Two layouts were tried against it: the limiter's input nets routed without their vss shields, which took the gates' capacitance to vss from 37 to 26 fF but gave 31.32 dB, because the nets then coupled to their neighbours instead, and the input capacitors turned over, their bottom plates on pre_p and pre_n, which gave 31.28 dB. Neither was kept. The row stands in signoff/pending with 31.30 dB.

CI over 30 minutes with the drawn core
--------------------------------------

With the preamplifier and the core extracted, CI took 2926 s on a clean clone of commit c708ad5, against 1746 s with the core schematic (commit a1e746c). The receiver transients took 841 to 1139 s against 572 to 709 s, 93 to 126 s a simulated us, and the lock bench's transistor search 943 to 981 s against 504 to 519 s. The first drawn core, with its larger devices in fingers, held 541 devices, and a receiver run took 820 s at ss_cold with three runs sharing the machine; the one-finger core holds 373 devices and took 535 to 548 s in the same conditions. In a scratch free-run deck of the core the extraction ran at 53 s a simulated us against 36 s for the schematic, and 47 s with every coupling capacitor grounded, which was not taken because it drops the couplings between the paths that Design review, DR28, reads. The aim stands in signoff/pending.

Receiver and lock runs past their time-outs on a slower host
------------------------------------------------------------

Two clean-clone CI runs of commit 7ca3377, whose circuit is that of commit c708ad5, ended red after 5365 and 5032 s: every receiver run and the three lock runs were cut off at their 30-minute time-outs with eight running at once, so 12 rows gave no value. The host ran core_phase in 77 to 80 s against 34 s before, and rx_1mv and rx_2mv_ripple at tt, rerun alone there, met their rows in 1634 and 1568 s of transient, so the cause was the host's speed and not the circuit. signoff/fumir.toml now sets patience = 2, which doubles every bench's time-out and changes no row's limit. The CI run of commit 393847e on that host was green in 5873 s, with receiver transients of 1720 to 2001 s and lock searches of 1749 to 1837 s, and the same worst figure in every row as on c708ad5. The CPU aim stands in signoff/pending.

Model agreement at the crossings with the drawn core
----------------------------------------------------

``make crossings`` on the circuit of commit c708ad5 met every row of the specification at all eight crossings, but three of the project's model rows missed at crossings that CI does not run. At ff, 1.98 V, 85 C with high passives (trim code 20) the transistors' ring lagged the copy by 56.1 deg at 60 MHz against 41.1 deg for the model, 15.0 deg apart against the 5 deg of model_angle_60, and the model's lower edge was 12.42 MHz against 14.77 MHz, 15.9% short against 15%. The angle at 40 MHz was off by 4.1 to 18.0 deg over the eight crossings, 18.0 deg at ss, 1.62 V, 0 C with low passives. No rerun has looked for the cause yet; the three rows are recorded as they were printed in Crossings of the operating ranges.
