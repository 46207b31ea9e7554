Error-rate record on the model
==============================

The bench model_ber sends 10,000 bits of PRBS9 at 0.7 mV peak into the Verilog-A model of the front end, adds the preamplifier's input noise as estimated by .noise, and decides every bit in numpy as the receiver's edge pair, detector filter and comparator would. Its figure ber is judged by the stretch row model_ber_0p7mv, at most 1e-3 at tt.

Bench
-----

One command (``python3 -m fumir.model_ber``) runs every step in one ngspice session at the bench's corner. Nothing is taken from an earlier run.

.. list-table::
   :header-rows: 1

   * - Step
     - Circuit
     - Result
   * - input noise
     - .noise and AC on the extracted preamplifier behind the electrode network (100 ohm and 10 pF a side, 1 pF pads), biased by the bias block and loaded by the limiter at trim code 16, with the sparse solver
     - input density at the pins from 1 to 251 MHz, and the share of the poly resistors
   * - detector filter
     - det_filter driven by a vdd step on both UP inputs, DN inputs low
     - step response from the UP inputs to fp
   * - trim
     - the lock bench's deck from the pins to both d2s, successive approximation with injection off
     - trim code and free-running frequency f0
   * - model parameters
     - the lock bench's block runs for the model at that code (Model, Parameters)
     - instance parameters of preamp_model, injector_model, ring_model and copy_model
   * - record
     - the four modules, with V(tune) at f0 and inj_en high
     - ring and copy waveforms over 2001 us
   * - decision
     - numpy
     - bits, errors and decision signals

The record starts with 1 us of the 60 MHz tone and the preamble 1010, then sends 10,000 bits of x^9 + x^5 + 1 from all ones (period 511) at 5 Mb/s, 0 at 40 MHz and 1 at 60 MHz, with continuous phase. The phase node is a PWL of one point a bit, and each pin is a B-source of plus or minus half of 0.7 mV times sin(2 pi v(phase)) plus the noise. The model's pins are driven directly, so the pins see exactly 0.7 mV peak differential. The preamplifier model's gain is fitted from the pins to its outputs, so no electrode network is needed in front of it. The largest time step is 0.5 ns.

Input noise
-----------

The density at the pins is the differential output noise of the .noise run divided by the gain from the pins to the output of the AC run on the same deck. The figure noise_density_nv is its root mean square from 30 to 70 MHz, the band of both tones and their lock ranges. The bench prints it with a line saying that it is an estimate from .noise, because ngspice's devices are silent in a transient.

The bench lists every noise generator integrated over 30 to 70 MHz, checks that the devices add up to the total within 2%, and fails unless the kit's poly resistors (the rbody and rhead parts of each res_high_po) make noise. Their share of the output noise power is printed as poly_resistor_noise_pct.

The noise source is a Gaussian record built in the frequency domain from numpy's generator with the fixed seed 1. It follows the measured density from 5 to 250 MHz and is zero outside that band. Its points lie 1 ns apart and are made with the weight of linear interpolation, sinc^2(f x 1 ns), divided out, so the waveform between points keeps the density. The record is written to noise_record.txt in the run folder and read by an XSPICE filesource, which steps through the same piecewise-linear data in order. A PWL source of two million points can't be used, because ngspice looks up a PWL's points from the first one at every time step, so its cost grows with the number of points.

The estimate holds only the preamplifier's input noise, including the electrode resistors. The limiter, ring, copy path, d2s, detector and comparator add no noise, and the comparator has no offset.

Decision
--------

The copy is the detector's ref and the ring its fb, as in the receiver. The zero crossings of the ring's and the copy's differential outputs are interpolated linearly between time points. Two phase-frequency detectors, one on the rising edges and one on the inverted inputs, run as the pfd cell does with no reset delay: an edge of ref sets UP, an edge of fb sets DN, both clear once both are set, and both clear while ref and fb are both low. Each output pulse is vdd high, and each detector drives its own half of the filter's first resistor, so the filter sees the mean of the two. Because the filter is linear, fp at each instant is the sum, over every pulse edge, of the edge's height times the measured step response since that edge. fn is made in the same way from DN. Bit k is decided by the sign of fp - fn at the middle of bit k, where the comparator's clk edge falls. The step response must settle to within 0.1% within 600 ns, or the bench fails.

decision_margin_mv is the least of fp - fn signed by the bit sent, so it is negative when a bit is wrong. decision_mean_mv and decision_sigma_mv are the mean and the standard deviation of the same signed signal over all bits.

Results
-------

The record ran as ``signoff sim signoff/fumir.toml model_ber --corner tt --out build/ber/final`` on commit 6a5cec5, with the preamplifier extracted from its drawn layout (C only) and every other block as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ber
     - 0 (0 errors in 10,000 bits)
   * - decision_margin_mv
     - 183.9
   * - decision_mean_mv, decision_sigma_mv
     - 260.5, 46.3
   * - noise_density_nv (30 to 70 MHz)
     - 7.20
   * - input density at 10, 40, 60, 100 and 200 MHz
     - 8.14, 7.23, 7.17, 7.20 and 7.65 nV/sqrt(Hz)
   * - noise_record_nv (the record's own density, Welch estimate)
     - 7.20
   * - poly_resistor_noise_pct
     - 4.92, from 44 resistors
   * - trim_code, f0_mhz
     - 11, 50.149
   * - time_points, largest_step_ns
     - 4,125,566, 0.5
   * - record_cpu_seconds, cpu_seconds
     - 138.7, 232.0

The whole command took 3 min 53 s of wall time on one core. Earlier runs of commits f3d500a and 1b85d8a into build/ber/record gave the same bits, margins and noise figures, and CPU figures within 14 s. After the repairs of the review of the signed-off receiver (saturated dummy tails, the unit trim DAC, the preamplifier's own second stage and the comparator's pre-amplifier), the model_ber run of the CI run of commit 007568a gave 0 errors in 10,000 bits, a least decision signal of 159.7 mV (mean 229.5 mV, standard deviation 40.1 mV), a noise density of 8.02 nV/sqrt(Hz), 4.77% of the noise from 44 poly resistors, trim code 13, and 162 s of CPU for the record (292 s in all); its parameters come from the repaired blocks, so the figures above describe commit 6a5cec5 only. With the model's ring repaired on both lock edges (Model, Agreement), the model_ber run of the CI run of commit a1e746c gave 0 errors in 10,000 bits, a least decision signal of 137.5 mV (mean 195.5 mV, standard deviation 19.5 mV), the same noise density and resistor share, trim code 13, and 199 s of CPU for the record (329 s in all). The model's angles at 60 and 40 MHz are now 30.5 and -32.8 deg at tt, nearer each other in size than 43.7 and -29.2 deg before, which fits the lower mean and the narrower spread.

Checks
------

Each check reran the bench's command with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD pointing at the files of build/ber/record/spec/model_ber/tt and SIGNOFF_DIR at its own folder under build/ber/checks, on commit f3d500a, whose record is the same as that of 6a5cec5.

.. list-table::
   :header-rows: 1

   * - Command
     - Bits
     - Largest step
     - Errors
     - decision_margin_mv
     - decision_mean_mv
     - decision_sigma_mv
     - record_cpu_seconds
   * - ``python3 -m fumir.model_ber --no-noise``
     - 10,000
     - 0.5 ns
     - 0
     - 212.6
     - 253.2
     - 39.6
     - 137.7
   * - ``python3 -m fumir.model_ber --bits 1000``
     - 1000
     - 0.5 ns
     - 0
     - 191.6
     - 260.6
     - 46.6
     - 13.0
   * - ``python3 -m fumir.model_ber --bits 1000 --max-step-ns 0.05``
     - 1000
     - 0.05 ns
     - 0
     - 190.5
     - 260.0
     - 47.0
     - 97.6

The noise lowers the least margin from 212.6 to 183.9 mV. Most of the spread of the decision signal is not noise: without it the standard deviation is already 39.6 mV, from the previous bit and the relock at each bit edge. A step ten times finer moves the figures by about 1 mV.

The record's margins are the model's. Its lock range agrees with the transistors' on the smaller side, but its Adler angles at 60 and 40 MHz differ from theirs (Model, Agreement).

Corners
-------

The row names tt only, and ``signoff sim`` with no ``--corner`` runs the bench at tt alone. Run at another corner, the bench makes the same record with that corner's blocks and parameters, prints its figures, which no row reads, and fails only where a simulation or a measurement fails.

Level curve
-----------

``make ber-curve`` runs the bench at 0.3, 0.4, 0.5, 0.7 and 1.0 mV at tt (``signoff sim ... --at level_mv=...``) into build/ber_curve, outside CI. The level reaches the bench as SIGNOFF_LEVEL_MV, or as ``--level-mv`` when the command is run by hand. It was run as ``make ber-curve JOBS=1`` on commit 1b85d8a, which took about 21 minutes with one run at a time.

.. list-table::
   :header-rows: 1

   * - Level (mV peak)
     - ber
     - Errors
     - decision_margin_mv
     - decision_mean_mv
     - record_cpu_seconds
   * - 0.3
     - 0.0761
     - 761
     - -916.1
     - 353.3
     - 150.5
   * - 0.4
     - 0.043
     - 430
     - -464.8
     - 370.1
     - 145.7
   * - 0.5
     - 0.0018
     - 18
     - -210.3
     - 358.4
     - 139.3
   * - 0.7
     - 0
     - 0
     - 183.9
     - 260.5
     - 135.1
   * - 1.0
     - 0
     - 0
     - 157.4
     - 206.4
     - 143.8

The mean signal grows from 206 mV at 1.0 mV to between 350 and 370 mV at 0.5 mV and below, because the weaker injection moves the Adler angle towards the edge of the lock range. At 0.5 mV the record without noise (``python3 -m fumir.model_ber --level-mv 0.5 --no-noise``, rerun on the files of build/ber_curve/spec/model_ber/tt_level_mv_0.5 into build/ber/checks/no_noise_0p5) gave 0 errors with a least margin of 13.5 mV, so the ring there is close to losing lock at the weaker tone and the noise makes the 18 errors. The limiting transfer of the injector is fitted from drives down to the limiter's input at 0.5 mV at the pins, so at 0.3 and 0.4 mV it is extrapolated.

On commit a1e746c, with the model repaired on both lock edges (Model, Agreement), ``make ber-curve JOBS=5`` gave the table below, five runs at a time. Its run at 0.7 mV gave the same figures as the model_ber run of the CI run of that commit. The model's smaller lock side at 0.5 mV is now 11.25 MHz at tt (lock bench of that CI run), and the errors there fell from 18 to 4. A record without noise was not run on this commit.

.. list-table::
   :header-rows: 1

   * - Level (mV peak)
     - ber
     - Errors
     - decision_margin_mv
     - decision_mean_mv
     - decision_sigma_mv
     - record_cpu_seconds
   * - 0.3
     - 0.0561
     - 561
     - -946.8
     - 317.6
     - 178.8
     - 214.7
   * - 0.4
     - 0.0076
     - 76
     - -441.9
     - 306.3
     - 94.3
     - 198.2
   * - 0.5
     - 0.0004
     - 4
     - -271.7
     - 248.0
     - 28.0
     - 199.9
   * - 0.7
     - 0
     - 0
     - 137.5
     - 195.5
     - 19.5
     - 204.8
   * - 1
     - 0
     - 0
     - 129.7
     - 170.4
     - 17.0
     - 218.8

