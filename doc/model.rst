Model
=====

The Verilog-A model holds the receiver's front end in four modules under model/, compiled by OpenVAF (``make model`` writes build/model/NAME.osdi). The electrode network drives preamp_model, whose output drives injector_model. The injected signal drives ring_model and copy_model, and the sign of the phase between their outputs is the bit, as between the ring and copy paths of the transistors. The benches move the copy output earlier by the delay by which the ring's tap buffers and d2s lead the copy path's, so the model's phase is the one that the transistors' d2s outputs carry. The lock bench extracts every parameter from block runs of the corner's own netlist at the trimmed code, in the same command, and then runs the transistors' lock search on the model.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Ports
     - Equation
   * - preamp_model
     - inp, inn, outp, outn, vdd
     - Each pin is input_resistance to input_bias in parallel with input_capacitance. V(outp, outn) = H(s) V(inp, inn) + supply_gain H(s) / gain V(vdd), with H(s) = gain (s / wz) / (1 + s / wz) / ((1 + s / w1)(1 + s / w2)), wz, w1 and w2 being 2 pi times highpass, pole1 and pole2. Both outputs sit about common.
   * - injector_model
     - inp, inn, inj_en, injp, injn
     - i = current tanh(transconductance V(inp, inn) / current), through one pole at bandwidth and gated by inj_en against vdd / 2. V(injp, injn) is i at 1 V per mA.
   * - ring_model
     - injp, injn, tune, outp, outn
     - theta = 2 pi reference t + phi and d phi / dt = 2 pi (f - reference). push is h(theta) i / (2 pi), in MHz, through one pole at average, with h(theta) = -isf1 sin(theta - isf1_phase) - isf3 sin(3 theta - isf3_phase) in rad/C. Stage 1 supplies the loop phase psi = asin(k push), k = (stages / 2) sin(2 pi / stages) / V(tune), with k push held smoothly below 0.98, and the ring runs at f = V(tune) tan(pi / stages + psi / stages) / tan(pi / stages). V(outp, outn) = amplitude cos(theta).
   * - copy_model
     - injp, injn, outp, outn
     - V(outp, outn) = i resistance / (1 + s resistance capacitance), the injected current alone on a ring-stage load.

The injected current i is the current that a source from the ring's first negative node to its first positive node would carry to the same effect, (sink at outn minus sink at outp) / 2 of the injection pair. V(tune) is the free-running frequency in MHz. phi is held as its cosine and sine on a unit circle with a restoring term, against a carrier at reference, so no state grows without bound in a 2 ms record. The operating point starts phi at zero, because OpenVAF's analysis("static") and the initial condition of idt did not hold in ngspice's transient operating point.

Over one carrier period, with i = I1 cos(w t) and theta = w t + phi, the push averages to -(isf1 I1 / 2) sin(phi - isf1_phase). For a weak injection psi is k times that push, f - f0 is the push itself, and the model is Adler's equation with a one-sided lock range wL = isf1 I1 / 2. The third harmonic adds a smaller term with a square-wave injection.

Two terms make the lock range asymmetric, as the transistors' is. Each of the ring's equal stages lags by atan(f / fp), and the ring runs free where they lag pi in all, so fp = f0 / tan(pi / stages) and the injection must make up the loop phase stages (atan(f / fp) - pi / stages). That deficit grows more slowly above f0 than below, so the same push reaches further up. The stage-1 node follows the sum of the stage's own current and the injected one, and the injected current turns it by asin(r sin gamma) for a current ratio r at the angle gamma, not by r sin gamma. The sensitivity's projection is that r sin gamma, so asin of it is the loop phase, which reaches about 7% further at the edges for the r near 0.59 of the ring at tt. Neither term has a parameter: stages is the ring's count of four, and f0 is the trimmed free-running frequency.

A scratch open chain of the ring's four stages, stage 1 driven by a 130 mV differential sine and stage 4 loaded by a fifth stage, at tt and code 13, gave a total lag of 125.8, 156.4, 181.6, 203.1 and 228.2 deg at 30, 40, 49.85, 60 and 75 MHz. Four equal single-pole stages with fp at 50.65 MHz fit all ten frequencies from 30 to 75 MHz within 0.7 deg (0.4 deg rms), and at 49.85 MHz each stage lagged 44.6 to 45.9 deg. That deck opens the ring, so it is not one of the bench's block runs, and fp is set by the law above. A static imbalance of the injection pair, the limiter's inputs held apart, lowered the free-running frequency from 49.85 to 47.36 MHz at full switching, the wrong sign for the transistors' wider upper side, so that term was not taken.

The push passes one pole at average before it moves the phase. The injected current reaches the phase through stage 1's node, whose pole is fp, so average is fp. That leaves the average push unchanged and cuts its ripple at twice the carrier (Design failures, Model lock range pulled down by the carrier ripple). The 20 MHz pole of the landed model had been chosen from a table scored against the transistors' smaller side, so it was dropped.

Parameters
----------

Every parameter is an instance parameter, set on the instance line by fumir/model.py, but path, which the benches apply to the copy output. The lock bench prints each one and writes them to model_parameters.json in its run folder. Values are from the lock bench at tt in the CI run of commit a1e746c (trim code 13).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
   * - preamp gain, highpass, pole1, pole2
     - AC of the extracted preamplifier from the pins, behind the electrode network and loaded by the limiter, fitted on log magnitude and phase from 2 to 400 MHz
     - 42.6 dB, 1.32, 36.4 and 83.7 MHz
   * - supply_gain
     - AC from vdd to the differential output in the same deck, at 50 MHz through the fitted shape
     - -0.0103
   * - input_resistance, input_capacitance, input_bias
     - pin current over pin voltage in the first AC run, averaged from 20 to 100 MHz, and the operating point
     - 14.4 kohm, 1.64 pF, 0.96 V
   * - injector current, transconductance, bandwidth
     - transient of a limiter driving the copy path and an injection pair whose drains are held at the copy node's level through current probes, in the ring's place. The fundamental of the differential current is taken at 0.25 to 4 times the 2 mV tone at the limiter input at f0, and at the 2 mV tone at f0 - 15 and f0 + 20 MHz
     - 9.00 uA (11.5 uA fundamental when switched), 0.373 mS, 366 MHz
   * - isf1, isf1_phase, isf3, isf3_phase, amplitude
     - transient of the ring, trimmed, behind a quiet limiter. Charge kicks of plus and minus 2 fC into stage 1 at eight phases of the free-running carrier, each timed from the stage-1 crossings three to six periods after the kick
     - 0.0165 rad/fC at -40.5 deg, 0.0025 rad/fC at 135.8 deg, 126 mV
   * - copy resistance, capacitance
     - AC of a 1 A source across the copy node of the copy path, fitted from 20 to 100 MHz
     - 10.18 kohm, 310 fF
   * - reference, V(tune)
     - the trimmed free-running frequency that the lock bench measures
     - 49.911 MHz
   * - stages, average
     - none: the ring's four stages, and stage 1's pole at the free-running frequency, where each stage lags pi / 4
     - 4, 49.911 MHz
   * - path (the benches' shift of the copy output)
     - the same ring transient before the first kick, from stage 1's rising zero crossings to the ring's d2s output, less the delay from the copy node to the copy path's d2s output with the limiter driven by the 2 mV tone at f0 for 0.15 us and read over 0.15 us
     - -0.272 ns (-4.9 deg at f0)

The block runs took 104 to 109 s at each corner in that run, against 504 to 519 s for the transistor search, and the model's searches 34 to 40 s.

Agreement
---------

The lock bench runs the model through the transistors' search: the same calibration of the source, the step at f0, the tones at 60 and 40 MHz, and the same bisection of each lock edge at 2 and 1 mV with a 0.39 MHz step. It prints each edge and the phase between the paths at 60 MHz, at 40 MHz and at f0 for both circuits. The project's own rows hold each edge within 15% (model_upper_edge and model_lower_edge) and each angle within 5 deg (model_angle_60 and model_angle_40) at every corner, and model_lock_range holds the smaller sides within 15%. In the CI run of commit a1e746c:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, lower and upper edge
     - Model, lower and upper edge
     - Edge errors
     - Transistors at 60 and 40 MHz and f0
     - Model at 60 and 40 MHz and f0
     - Angle errors
   * - tt
     - 14.38, 20.23 MHz
     - 14.38, 18.28 MHz
     - 0.0, 9.7 %
     - 32.2, -40.3, -10.2 deg
     - 30.5, -32.8, -1.8 deg
     - 1.7, 7.5 deg
   * - ss_cold
     - 13.98, 20.23 MHz
     - 14.77, 18.67 MHz
     - 5.6, 7.7 %
     - 30.1, -40.7, -10.7 deg
     - 30.2, -30.8, -1.9 deg
     - 0.1, 9.8 deg
   * - ff_hot
     - 13.59, 17.50 MHz
     - 13.20, 15.94 MHz
     - 2.9, 8.9 %
     - 40.0, -41.6, -10.9 deg
     - 36.7, -37.5, -2.7 deg
     - 3.3, 4.0 deg

Both edges are met at every corner, the upper one 8 to 10% short. The angle at 60 MHz is within 3.3 deg. At 40 MHz the model reads 4.0 to 9.8 deg less than the transistors, and at f0 it reads about 8 deg more. Over the transistors' seven tones at tt the model's phase stays 7 to 9 deg above theirs from f0 - 10 MHz to f0, 3 deg at f0 + 4 MHz, and meets it above f0 + 8 MHz (adler.csv of the same run). No block run has shown a term that would do this, so model_angle_40 stands in signoff/pending.

With the core drawn and extracted, the block runs reach the ring's stage 1, the copy node and the injection pairs inside the core's extraction (the ring deck kicks stage 1 of a copy of the core whose limiter is quiet, and a second deck drives the limiter and holds the ring's injection pair on fixed drains). In the CI run of commit c708ad5 the transistors' edges were 14.38 and 18.67, 13.98 and 18.67, and 13.98 and 16.72 MHz at tt, ss_cold and ff_hot, the model's 14.38 and 17.50, 14.77 and 17.89, and 13.20 and 15.55 MHz, edge errors of 0.0 and 6.3, 5.6 and 4.2, and 5.6 and 7.0%. The angle errors were 0.6, 1.1 and 1.5 deg at 60 MHz and 8.8, 10.4 and 5.4 deg at 40 MHz, where the transistors read minus 42.0, minus 41.4 and minus 41.5 deg and the model minus 33.2, minus 31.0 and minus 36.1 deg, so model_angle_40 is missed at all three corners. At f0 the transistors read minus 8.5 to minus 8.7 deg and the model 0.1 to 0.4 deg.

Three models were recorded against the angle at 40 MHz, each at tt:

.. list-table::
   :header-rows: 1

   * - Model
     - Run
     - Lower and upper edge
     - At 60 and 40 MHz
     - Angle errors
   * - Adler push through a 20 MHz pole (the landed model)
     - CI run of commit 8fc7da3
     - 14.77, 14.38 MHz
     - 43.7, -29.2 deg
     - 12.3, 12.4 deg
   * - the same push on the stage lag law, pole at f0 (at 20 MHz: 12.81 and 16.72 MHz, 6.2 and 6.7 deg)
     - scratch search on the block parameters of that run
     - 13.20, 16.72 MHz
     - 38.7, -33.0 deg
     - 7.2, 8.6 deg
   * - asin of the projection on the stage lag law, pole at f0, copy moved by the paths' delay (this model)
     - CI run of commit a1e746c
     - 14.38, 18.28 MHz
     - 30.5, -32.8 deg
     - 1.7, 7.5 deg

The transistors gave 13.98 and 20.23 MHz and 31.5 and -41.6 deg in the first two runs. An earlier scratch variant with the stage lag law and the push pole at 10 MHz gave 11.6 and 16.7 MHz.

After these, and so without changing them, the bench steps the transistors to f0 plus and minus 4 and 8 MHz at 2 mV (lag_above_4mhz_deg and the like), runs the model's search at 0.5, 0.7, 1.5, 3 and 4 mV, and steps the model from f0 - 15 to f0 + 15 MHz in 1 MHz steps. It writes lock_curves.csv (each level's sides and smaller side, model and transistors) and adler.csv (the phase between ring and copy against the tone, for both) into its run folder.

At 1 mV, which no row judges, the model's smaller side is 13.98, 14.38 and 12.42 MHz against 13.59, 13.59 and 13.20 MHz for the transistors at tt, ss_cold and ff_hot.

Fault
-----

tests/faults/inj_tail_half.patch draws the injection pair's tail at half its width, and the injection_strength row catches it. That row reads the injection bench, which runs the model's block runs at the trimmed code and prints isf1 I1 / (4 pi), the one-sided range of Adler's equation above for the fitted injector's fundamental at the 2 mV tone at f0. In a scratch copy of the project with the patch applied it gave 7.09 MHz at tt, against 14.78 MHz without the patch. In the CI run of commit a1e746c the patched bench gave 7.08, 7.07 and 6.66 MHz at tt, ss_cold and ff_hot against 14.76, 14.95 and 13.53 MHz without it, in 105 to 109 s a corner. With the core drawn the patch draws the tail at half its width in layout/core.tcl as well as in the schematic, and the fault's build step redraws the layout; in the CI run of commit c708ad5 the patched bench gave 7.00, 6.99 and 6.64 MHz against 14.56, 14.74 and 13.46 MHz without it.

The model takes its injection strength from the same cell, so its range moves with the transistors'. Before the fault was aimed at the injection bench the lock_range row caught it. In a scratch copy of the project with the patch applied, the lock bench at tt (run build/model/fault_final_tt of that copy) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the patch
     - With the patch
   * - transistors, smaller side
     - 14.38 MHz
     - 7.34 MHz (-49 %)
   * - model, smaller side
     - 14.38 MHz
     - 7.73 MHz (-46 %)
   * - injector current
     - 8.67 uA
     - 3.80 uA
   * - isf1, ring amplitude
     - 0.0178 rad/fC, 119 mV
     - 0.0216 rad/fC, 98 mV
   * - lock_range_error_pct
     - 0 %
     - 5.3 %

In that run the dummy pairs on stages 2 to 4 were copies of the injection pair and carried half the current too, so the ring's swing fell and its sensitivity to charge rose, which the kicks measured. The dummies are now their own cell, inj_dummy, and the patch halves the injection into stage 1 alone. In the CI run of commit 007568a the patched lock bench gave 6.17, 6.56 and 6.56 MHz on the transistors' smaller side at tt, ss_cold and ff_hot, against 13.98, 13.98 and 13.59 MHz without it.
