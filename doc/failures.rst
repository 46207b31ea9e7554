Design failures
===============

Each entry gives what failed in a first cut, its cause and the fix. Figures come from the scratch ring free-run deck run with ``signoff sim`` at the corner named, on the schematic.

Ring frequency spread with a symmetric load
-------------------------------------------

With vbp taken from the replica node (the symmetric load), the ring ran at 23, 50 and 85 MHz at code 16 at ss_cold, tt and ff_hot. The swing is then set by the load threshold, which moves the frequency far beyond the plus and minus 30 percent trim range. The replica amplifier now holds the replica node at full current 0.4 V below vdd, a drop made by a 10 uA copy in a poly resistor, so the frequency goes as Iss over that drop.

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

Sample 2 of the five fixed-seed mismatch samples at tt scored 16 errors in each of three designs: the minimum-size delay cells, the larger cells with a 7 um injection tail, and the larger cells with a 9 um tail. A scratch deck of the 7 um design, with the trim code fixed at the value that the bench found and the same seed, decoded the first 14 bits of the frame correctly, at phases of 30 and minus 40 degrees, so the failure was not reproduced outside the bench and its cause is still open.

Replica loop margin at ss_cold
------------------------------

The larger replica devices lowered the pole at the replica node, and at ss_cold, where the diode load carries little current, the loop crossed 0 dB at 76 MHz with 19.9 degrees of margin. The compensation capacitor on vbp grew from 2 to 9 pF and the amplifier tail from 20 to 10 uA, which gave 60.3 degrees at ss_cold (loops bench, code 0) and moved the ring's start at ss_cold from 665 to 1422 ns.

Copy-path offset read as phase
------------------------------

A node-level rerun of sample 2 of rx_2mv_ripple at tt (the failure above) found a static offset of -39 mV at copyp and copyn, -15 mV from the copy cell, -19 mV from copy buffer 1 and -5 mV from buffer 2, against a 55 mV fundamental at 60 MHz. Each buffer gains 1.85 at DC and 1.16 at 60 MHz, so the path raises its own offset more than the signal. The offset moved the rising edge of ref 45 degrees late, beyond the 26 degree Adler angle, and the rising-edge detector read DN at every bit (16 errors, decision margin -71 mV). The detector is now an edge pair, a second pfd on the falling edges of ref and fb, and det_filter averages both through split first-section resistors, because an offset moves the two crossings by equal and opposite amounts. With the copy path unchanged, the five samples then gave 0 errors with decision margins of 120, 91, 137, 124 and 137 mV, and 131 mV on the nominal die (``signoff sim signoff/fumir.toml rx_2mv_ripple --corner tt --samples 5``, run build/detector/pair_s5). The duty of ref in sample 2 was 39.3 percent against 51.8 percent for fb. The falling detector is cleared while ref and fb are both high. A scratch deck of the edge pair alone, with square inputs at 40 and 60 MHz and phases of plus and minus 5 to 45 degrees, read every phase to within 2.1 degrees at tt, ss_cold and ff_hot, with the two detectors within 0.15 degrees of each other. The same deck held ref or fb silent, low or high, for 200 ns at plus and minus 30 degrees, and both detectors read the phase again within the next 200 ns at every corner (runs build/detector/pp_tt and build/detector/pp_corners).

Copy-path offset near the copy swing
------------------------------------

The edge pair needs edges. A new copy_offset deck, with the limiter fully switched at 60 MHz, put the static offset at the d2s input at 23.9 mV (1 sigma) over 100 samples at tt against amplitudes from 68 to 122 mV, and in two samples ref did not switch at all (run build/detector/co_nom, first version of the deck with the offset read as the mean of copyp minus copyn). Coupling the copy path through 1 pF and taking each gate bias from the common mode of the stage before removed the copy cell's and buffer 1's offsets. With couplings into both buffers, the offset at the d2s input fell to 10.9 mV (run build/detector/draft_tt), and with a third coupling into the d2s, what remained was the d2s's own input offset, 9.0 mV over 40 samples (run build/detector/draft3_tt). The d2s pair and mirror are now three times their first area, which gave 5.9 mV over 53 samples at tt (run build/detector/draft3big). The ring's tap buffers carry the same three couplings. With the three couplings and the larger d2s, rx_2mv_ripple at tt gave 0 errors on the nominal die and in all five samples, with decision margins of 116 mV nominal and 119, 86, 124, 135 and 113 mV in samples 1 to 5 (run build/detector/final_s5). The copy_offset sweep then met its row at tt and ss_cold (Copy-path offset, Results).
