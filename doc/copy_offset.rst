Copy-path offset
================

The copy node carries the injected current alone, so it swings far less than the ring. At 60 MHz the signal at the copy d2s input is 67 to 104 mV at tt and 40 to 66 mV at ss_cold over 100 mismatch samples (Results). A static offset at that input shifts the rising and the falling crossings of ref by equal and opposite amounts. The edge pair cancels that shift as long as ref still has edges, which needs the offset to stay well below the amplitude. The budget is a 3 sigma offset of at most half the 60 MHz amplitude, at tt and ss_cold, so that neither edge moves by more than 30 degrees.

Design
------

The copy cell and each copy buffer gained more at DC (1.85) than at 60 MHz (1.16), so the first cut raised its own offset more than its signal. The path is now AC coupled at three points: from the copy node into buffer 1, from buffer 1 into buffer 2, and from buffer 2 into the d2s. Each coupling has the parts below.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Purpose
   * - series capacitors
     - two cap_mim_m3_1, 22 by 22 um, about 1 pF
     - pass the carrier, block the stage's DC offset
   * - sensing resistors
     - two res_high_po, about 100 kohm, from each output to a midpoint
     - give the common mode of the stage before
   * - bias resistors
     - two res_high_po, about 100 kohm, from the midpoint to each gate
     - hold both gates of the next stage at that common mode

The high-pass corner is near 1.5 MHz, well below the 40 MHz tone. Both gates of the next stage sit at exactly the same DC, so only the d2s input offset is left at the decision point. The d2s pair (9 by 0.3 um) and its PMOS mirror (6 by 0.35 um) have three times the area of the first cut for that reason. The ring's tap buffers carry the same three couplings and the ring d2s is the same circuit, so both paths keep the same delay and stage 1 of the ring sees the same load as the copy node.

Testbench
---------

benches/copy_offset.sp holds the copy path from the limiter to the copy d2s at trim code 16. The bias block, trim_dac and replica_bias set the bias, the limiter is driven at 60 MHz with 100 mV peak differential through 2 kohm on each side, and a second copy cell stands in for the ring's injection pair on the limiter outputs. A kit inverter loads ref.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - offset_mv
     - DC sweep of a source in series with the positive d2s input, with injection held off as during the trim. The offset is minus the swept voltage at which ref crosses half the supply, so it holds the d2s input offset and any static offset of the path.
   * - copy_amplitude_mv
     - Transient with injection on, the 60 MHz fundamental of the d2s input difference over twelve periods from 200 ns, by quadrature products.
   * - offset_ratio
     - offset_mv over copy_amplitude_mv of the same sample.
   * - ref_duty_pct
     - Mean of ref against vdd over the same twelve periods. It includes the d2s rise and fall asymmetry, which the edge pair also cancels.

A sample whose ref never switches in the sweep fails, because the measure finds no crossing and the run is void.

sweeps/copy_offset.toml runs the deck over 100 fixed-seed mismatch samples at tt and ss_cold, with one row on offset_ratio: the mean plus and minus 3 sigma must lie within plus and minus 0.5. It lies outside signoff/, so CI does not run it.

Results
-------

The sweep was run as ``signoff sim sweeps/copy_offset.toml copy_offset --samples 100 -j 4 --out build/fix/copy_offset``, the command of ``make copy-offset`` with four jobs and another folder, on the schematic of the receiver with the 8 um vbp-gated loads (Design failures, Ring gain at code 0 at a crossing). All 200 samples gave every figure. Sigma is that of the 100 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset mean
     - offset sigma
     - offset, mean plus and minus 3 sigma
     - least amplitude
     - mean amplitude
     - offset_ratio, mean plus and minus 3 sigma
     - ref duty
   * - tt
     - 2.5 mV
     - 5.3 mV
     - -13.5 to 18.5 mV
     - 67.0 mV
     - 84.1 mV
     - -0.16 to 0.22
     - 50.1 to 61.5 %
   * - ss_cold
     - 1.3 mV
     - 5.6 mV
     - -15.5 to 18.1 mV
     - 40.3 mV
     - 52.3 mV
     - -0.30 to 0.35
     - 44.2 to 62.6 %

The row is met at both corners, with the mean plus 3 sigma of the ratio at 0.35 against 0.5 at ss_cold. The worst single sample at ss_cold has a ratio of 0.29. The offset is the same as before the load change, and the copy amplitude rose, because the narrower loads have more resistance at the same current.

The sweep before the load change missed the row at ss_cold: with the 16 um loads and the tracking reference, the mean plus 3 sigma of the ratio was 0.508 and the mean amplitude 36.0 mV at ss_cold, against 55.1 mV at tt (``make copy-offset JOBS=1``, run build/copy_offset). The fall of the amplitude at ss_cold from 44.1 mV, on the detector's own branch before the tracking reference, was not traced.

Before the couplings, the same deck with the offset read as the mean of the copy output gave 23.9 mV (1 sigma) at tt, and ref did not switch in two of the 100 samples.

Effect on the receiver
----------------------

The following figures come from ``signoff sim signoff/fumir.toml`` on the schematic, in the runs named.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Errors
     - Decision margin
     - Run
   * - rx_2mv_ripple, tt, nominal and five samples
     - 0
     - 116 mV nominal, 86 mV worst sample
     - build/detector/final_s5
   * - rx_1mv, tt
     - 0
     - 121 mV
     - build/detector/final_tt
   * - rx_2mv_ripple, ss_cold
     - 0
     - 66 mV
     - build/detector/final_corners
   * - rx_2mv_ripple, ff_hot
     - 0
     - 51 mV
     - build/detector/final_corners

The couplings lowered the nominal margin of rx_2mv_ripple at tt from 131 to 116 mV (runs build/detector/pair_s5 and build/detector/final_s5, both with the edge pair). The cause is not found. The first-cut d2s with the couplings gave 118 mV (run build/detector/exp_d2s_small), so the larger d2s is not the cause. Sensing resistors five times larger on the first coupling gave 117 mV (run build/detector/exp_sense500), so the load on stage 1 and on the copy node is not the cause at 100 kohm. Sensing and bias resistors of 25 kohm gave 92 mV and raised the ring's frequency at code 16 from about 52 to 55 MHz (run build/detector/exp_tau25).
