Fumir body-coupled BFSK receiver
================================

Description
-----------

Fumir is a receiver IP for the radio of a wearable chip, in SKY130 on the 1.8 V devices. It demodulates 5 Mb/s binary FSK, 0 at 40 MHz and 1 at 60 MHz, from a capacitive body channel, and gives zero bit errors at 2 mV peak differential at its pins while a digital neighbour puts 50 mV of ripple on its supply, from 1.62 to 1.98 V and 0 to 85 C.

The tone injection-locks a four-stage differential ring that is trimmed to run free at 50 MHz. A copy cell reproduces the phase that the injected current alone would give the ring's first node, and by Adler's relation the ring settles at arcsin((w0 - winj) / wL) from the copy, lagging at 60 MHz and leading at 40 MHz. A pair of phase-frequency detectors, on the rising and on the falling edges, turns the sign of that phase into the duty of their pulses, an RC filter averages them, and a latched comparator clocked at mid-bit decides the bit. The path is fully differential up to the detector, so supply ripple reaches the decision only through mismatch, and no regulator is needed beside the baseband logic.

Block diagram
-------------

.. code-block:: text

            preamp (drawn)             core (drawn): limiter, ring with replica_bias and trim_dac, copy path, both d2s
   inp ──► stage 1 ─C─ stage 2 ──────► limiter ──┬──► inj_pair → stage 1 … 4 ─C─► 2 buffers ─C─► d2s ──┬──► ring_clk
   inn ──► cmfb_amp 1  cmfb_amp 2      (inj_en)  │                                                      │ fb
           cm_ref                                └──► copy_cell ─C─► 2 buffers ─C────────────────► d2s ──┤ ref
                                                                                                          ▼
                                  clk ──► comparator ◄── fp, fn ── det_filter ◄── UP, DN rise and fall ── edge_pair
                                              │
                                             data

C marks an AC coupling. The preamplifier and the frequency-to-phase core, from the limiter to both d2s, are drawn cells (Layout). The on-chip trim search (module trim_search) sits beside the receiver, reads ring_clk and clk, and drives trim4 to trim0 and inj_en.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply for every block, 1.62 to 1.98 V
   * - inp, inn
     - input
     - electrodes, AC coupled, biased on chip
   * - ibias
     - input
     - 10 uA reference current into a diode-connected NMOS
   * - trim4 to trim0
     - input
     - ring tail-current trim, CMOS levels, trim4 is the MSB, each code 2.2% of the tail current at code 16
   * - inj_en
     - input
     - high to inject; low during the trim search, so that a tone already present does not pull the ring
   * - clk
     - input
     - 5 MHz bit clock, CMOS, rising at mid-bit
   * - data
     - output
     - 1 for the 60 MHz tone, valid from clk rising plus the comparator's delay to the next rising edge
   * - ring_clk
     - output
     - buffered CMOS copy of the ring, for the trim search

The subcircuit line is ``.subckt fumir_rx vdd vss inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - ambient temperature
     - 0
     - 27
     - 85
     - C
   * - supply ripple from a digital neighbour, square, 12.5 MHz, 1 ns edges
     -
     -
     - 50
     - mV peak to peak
   * - tone at the pins, peak differential
     - 2
     -
     -
     - mV
   * - bit rate
     -
     - 5
     -
     - Mb/s
   * - tones, 0 and 1
     -
     - 40, 60
     -
     - MHz
   * - ibias
     -
     - 10
     -
     - uA
   * - clk, 0.5 ns edges through 50 ohm
     -
     - 5
     -
     - MHz

Electrical characteristics
--------------------------

Min and max are the least and greatest of the corners tt, ss_cold and ff_hot, and typ is tt. tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with high poly and MIM values, and ff_hot is ff at 1.98 V and 85 C with low ones. Every figure is from the CI run of ``.ci/run`` on a clean clone of commit c708ad5 (``signoff run signoff/fumir.toml``, ``signoff run signoff/core.toml`` for the core alone, and ``signoff run signoff/gain_crossing.toml`` for the gain at ff, 1.62 V, 85 C). The netlist column says what each figure was simulated on: the C-only extractions of the drawn preamplifier and core with the bias block, the detector and the comparator as schematic with estimated wire loads, or the Verilog-A model with parameters from block runs at the same corner. The loops bench breaks the preamplifier's loops inside its leaf cells, with the extraction's net capacitances as wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 10 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Netlist
   * - Bit errors, 31-bit PRBS5
     - 2 mV peak, 50 mV ripple on vdd
     -
     - 0
     - 0
     - errors
     - extracted preamplifier and core
   * - Bit errors, 31-bit PRBS5
     - 1 mV peak
     -
     - 0
     - 0
     - errors
     - extracted preamplifier and core
   * - Bit errors, worst of 5 mismatch samples
     - 2 mV peak with ripple, tt
     -
     - 0
     - 0
     - errors
     - extracted preamplifier and core
   * - Decision margin, least of the frame
     - 2 mV peak with ripple
     - 86.2
     - 112.6
     - 164.5
     - mV
     - extracted preamplifier and core
   * - Decision margin, least of the frame
     - 1 mV peak
     - 96.4
     - 127.5
     - 203.9
     - mV
     - extracted preamplifier and core
   * - Bit error rate, 10,000 bits of PRBS9
     - 0.7 mV peak, tt, noise from .noise
     -
     - 0
     -
     -
     - model
   * - Preamplifier gain, pins to output
     - 60 MHz, loaded by the core
     - 31.7
     - 33.8
     - 34.7
     - dB
     - extracted preamplifier and core
   * - Preamplifier gain, pins to output
     - 40 MHz, loaded by the core
     - 34.8
     - 37.2
     - 38.3
     - dB
     - extracted preamplifier and core
   * - Input noise density at the pins
     - 50 MHz, estimate from .noise
     - 7.3
     - 8.0
     - 9.5
     - nV/sqrt(Hz)
     - extracted preamplifier and core
   * - Supply-to-differential rejection, worst of 10 mismatch samples
     - 50 MHz, tt
     - 36.7
     -
     -
     - dB
     - extracted preamplifier
   * - Output common mode of either preamplifier stage against vcm
     -
     -
     - 47.6
     - 105.8
     - mV
     - extracted preamplifier and core
   * - Phase margin, first common-mode loop
     -
     - 101.2
     - 101.2
     - 105.8
     - deg
     - preamplifier leaf cells, extracted wire loads
   * - Phase margin, second common-mode loop
     -
     - 65.7
     - 70.9
     - 77.2
     - deg
     - preamplifier leaf cells, extracted wire loads
   * - Phase margin, replica-bias loop, worse of codes 0 and 31
     -
     - 78.5
     - 104.3
     - 104.3
     - deg
     - extracted core
   * - Free-running frequency after trim
     - trim codes 21, 16 and 13 at ss_cold, tt and ff_hot, 2 mV with ripple
     - 49.79
     - 50.22
     - 50.22
     - MHz
     - extracted preamplifier and core
   * - Trim residual
     - 2 mV with ripple
     - 0.02
     - 0.22
     - 0.22
     - MHz
     - extracted preamplifier and core
   * - One-sided lock range, smaller side
     - 2 mV peak
     - 13.98
     - 14.38
     - 14.38
     - MHz
     - extracted preamplifier and core
   * - One-sided lock range, upper side
     - 2 mV peak
     - 16.72
     - 18.67
     - 18.67
     - MHz
     - extracted preamplifier and core
   * - One-sided lock range, lower and upper side
     - 2 mV peak
     - 13.20, 15.55
     - 14.38, 17.50
     - 14.77, 17.89
     - MHz
     - model
   * - Model against transistors, smaller side
     - 2 mV peak
     -
     - 0.0
     - 5.6
     - %
     - model
   * - Model against transistors, lower and upper edge
     - 2 mV peak
     -
     - 0.0, 6.3
     - 5.6, 7.0
     - %
     - model
   * - Model against transistors, phase between the paths
     - 60 MHz tone, 2 mV
     - 0.6
     - 0.6
     - 1.5
     - deg
     - model
   * - Model against transistors, phase between the paths
     - 40 MHz tone, 2 mV; over the 5 deg of the project's row
     - 5.4
     - 8.8
     - 10.4
     - deg
     - model
   * - One-sided lock range, smaller side
     - 1 mV peak
     - 12.42
     - 13.59
     - 13.59
     - MHz
     - extracted preamplifier and core
   * - Phase of the ring behind the copy
     - 60 MHz tone, 2 mV
     - 32.4
     - 32.8
     - 42.2
     - deg
     - extracted preamplifier and core
   * - Phase of the ring behind the copy
     - 40 MHz tone, 2 mV
     - -42.0
     - -42.0
     - -41.4
     - deg
     - extracted preamplifier and core
   * - Phase between the core's tap and copy output, the core alone
     - 100 mV tone at the limiter's input at the trimmed f0
     - -10.8
     - -8.9
     - -8.6
     - deg
     - extracted core
   * - Signal at the injection pair's gates, least peak
     - 1 mV tones at 40 and 60 MHz; under the 200 mV budget
     - 141.3
     - 141.3
     - 144.0
     - mV
     - extracted preamplifier and core
   * - Injection pair's current, fundamental
     - 1 mV tone at 60 MHz
     - 10.0
     - 10.0
     - 10.5
     - uA
     - extracted preamplifier and core
   * - Bias loops settled after the supply ramp
     - from all nodes at zero
     - 1500
     - 1500
     - 1789
     - ns
     - extracted preamplifier and core
   * - Ring running after the supply ramp
     - trim code 0
     - 1179
     - 1507
     - 1809
     - ns
     - extracted preamplifier and core
   * - Power from vdd and ibias
     - 2 mV with ripple
     - 2.34
     - 2.65
     - 3.19
     - mW
     - extracted preamplifier and core
   * - Least Vds - Vdsat of every tail and bias device
     - trimmed code and codes 0 and 31
     - 135.4
     - 200.1
     - 242.3
     - mV
     - extracted preamplifier and core
   * - Trim DAC's worst DNL over the 32 codes
     -
     - 0.002
     - 0.004
     - 0.042
     - LSB
     - extracted core
   * - Trim step
     - each of the 31 steps
     - 2.06
     - 2.16
     - 2.17
     - % of the tail current at code 16
     - extracted core
   * - Comparator kick on fp and fn
     - within 5 ns of a clk edge, 2 mV with ripple; an upper bound, with the filter ripple and the supply step
     - 12.3
     - 19.4
     - 30.5
     - mV
     - extracted preamplifier and core
   * - Preamplifier gain, pins to output
     - 60 MHz at ff, 1.62 V, 85 C, low passives; under the 31.5 dB budget
     - 31.3
     -
     -
     - dB
     - extracted preamplifier and core

The model's lower and upper lock edges follow the transistors' within 7%, with the upper side the wider in both, and its phase between the paths at 60 MHz within 1.5 deg. At 40 MHz its phase reads 5.4 to 10.4 deg less than the transistors', over the project's 5 deg at every corner (Model, Agreement).

Power by block
--------------

Supply current of each block in uA, after trim, over ten bits at 2 mV, from ``make power`` on commit e13e9c2, whose circuit is that of commit c708ad5 (bench power, run folder build/power), with the preamplifier and the core extracted. The bench gives each of the core's devices the supply branch of the block that its nets belong to, in a copy of the extracted core; the MIM capacitors to vdd, the wiring's capacitance to vdd and the shorted dummy devices stay on the main supply. The trim codes were 21, 16 and 13, two or three above those of the schematic core, so the tail currents of the ring, the copy path and the limiter are larger than before the core was drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - ss_cold
     - tt
     - ff_hot
   * - bias
     - 50.1
     - 50.9
     - 51.7
   * - preamplifier with both common-mode loops
     - 433.9
     - 437.1
     - 436.7
   * - limiter
     - 109.2
     - 109.3
     - 123.5
   * - trim DAC
     - 67.4
     - 67.3
     - 71.9
   * - replica bias
     - 75.1
     - 76
     - 83.9
   * - ring with tap buffers and dummies
     - 327.1
     - 326.8
     - 368.9
   * - copy path
     - 218.1
     - 218.1
     - 246.3
   * - both d2s
     - 88.8
     - 95
     - 112.5
   * - edge pair and filter
     - 62.4
     - 72.4
     - 92.9
   * - comparator
     - 5
     - 7.2
     - 10.1
   * - ibias reference
     - 10
     - 10
     - 10
   * - not given to a block
     - 0.06
     - 0.1
     - 0.26
   * - total
     - 1447.1
     - 1470.1
     - 1608.8
   * - power
     - 2.34 mW
     - 2.65 mW
     - 3.19 mW

Trim
----

The ring's tail current, and with it the free-running frequency, rises with the trim code. Each code adds 2.2% of the tail current at code 16, which is about 1 MHz at tt, and codes 0 and 31 bracket 50 MHz at tt, ss_cold and ff_hot. The search runs once after reset with inj_en low, so a tone at the input does not pull the ring while it is timed. It steps the code by successive approximation from code 16, MSB first, keeping a trial bit while the ring is at or below 50 MHz, and then applies the nearer of codes c and c + 1.

The on-chip search (rtl/trim_search.sv) counts ring_clk edges over 32 clk cycles a code, 0.156 MHz a count with 320 counts at 50 MHz, after two cycles of settling at each code change. The count is made in the ring_clk domain with the window synchronised in and is handed back under an acknowledge. A code that ends at 0 with the ring above 50 MHz, or at 31 with the ring below it, by more than four counts (0.625 MHz) sets the pinned output with done. The search is described in Trim search, with its ports, registers and timing.

Start-up sequence
-----------------

#. Ramp vdd and apply ibias. The common-mode loops of the preamplifier and the replica bias settle, and the ring starts at any code (start-up bench at code 0).
#. Release the search's reset. The search holds inj_en low and applies code 16.
#. After five or six windows of 39 clk cycles (39.3 or 47.1 us after reset in the trim_logic run), the search applies its code and raises inj_en and done.
#. From the next bit on, data is valid at each rising edge of clk.

In the start-up bench of the same CI run the bias loops settled 1500, 1789 and 1528 ns after the start of the supply ramp at tt, ss_cold and ff_hot, and the ring ran at full swing after 1507, 1809 and 1179 ns. At ss, 1.62 V, 0 C with low passives, the slowest crossing for the ring's start, the figures were 1484 and 1476 ns (signoff/startup_crossing.toml). The search therefore may start 2 us after the supply is up.

Application circuit
-------------------

The electrodes couple to the body through about 10 pF each, and are modelled in every bench as a differential source behind 100 ohm and 10 pF on each side, with 1 pF of pad capacitance at each pin. The pins are AC coupled and biased on chip, so the electrodes connect to inp and inn directly.

The bit clock comes from the baseband logic at 5 MHz with its rising edge at mid-bit. data is sampled at the end of the bit, on the next rising edge of clk. The supply is shared with the baseband logic, and no regulator is needed. 50 mV of square ripple at 12.5 MHz gave no bit error with its edge from 0.5 to 35 ns ahead of each clk edge (Ripple phase against the bit clock). ibias is a 10 uA reference, for example from the chip's bandgap current.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - LEF
   * - preamp
     - 141.9 by 389.7 um
     - 0.055 mm2
     - build/layout/preamp.lef
   * - core
     - 243.7 by 931.6 um
     - 0.227 mm2
     - build/layout/core.lef

Both cells are drawn by ``make layout`` from layout/preamp.tcl and layout/core.tcl, and Magic writes their GDS and LEF into build/layout. Each LEF is a block (CLASS BLOCK) whose metal is covered by obstructions, with each pin a 0.3 um square of met3 at the end of its net's trunk inside the cell, where the top level connects by a via. The core's pins, in um from its lower left corner:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Centre x, y
   * - pre_p
     - met3
     - 119.61, 794.81
   * - pre_n
     - met3
     - 123.51, 794.81
   * - inj_en
     - met3
     - 123.51, 853.67
   * - nb_trim
     - met3
     - 122.21, 31.98
   * - trim4
     - met3
     - 119.61, 103.93
   * - trim3
     - met3
     - 122.21, 103.12
   * - trim2
     - met3
     - 120.91, 102.32
   * - trim1
     - met3
     - 123.51, 101.53
   * - trim0
     - met3
     - 122.21, 100.72
   * - nb_d2s_ring
     - met3
     - 120.91, 923.07
   * - nb_d2s_copy
     - met3
     - 122.21, 922.27
   * - fb
     - met3
     - 120.91, 902.30
   * - ring_clk
     - met3
     - 119.61, 900.69
   * - ref
     - met3
     - 124.81, 901.50
   * - copy_aux
     - met3
     - 122.21, 903.10
   * - vdd
     - met3
     - 46.16, 888.00
   * - vss
     - met3
     - 43.56, 927.37

.. figure:: core_layout.png

   The drawn core (``make layout-png``): the trim DAC's rows at the bottom, then the tails, the ring's and the copy path's pairs, injection pairs and loads, the resistors, the limiter and replica rows and both d2s at the top, with the MIM columns at the sides.

Curves
------

The curves are generated by fumir/curves.py (``make curves``) from the runs named under each.

.. figure:: curve_preamp_gain.png

   Preamplifier gain from the pins to its output, extracted and loaded by the extracted core, at the three corners (preamp_ac of the CI run of commit c708ad5). The band from 40 to 60 MHz is shaded.

.. figure:: curve_lock_range.png

   One-sided lock range, smaller side, against the tone at the pins: the model at seven levels, the transistors at 1 and 2 mV (lock bench of the same run).

.. figure:: curve_adler.png

   Phase of the ring behind the copy against the tone at 2 mV, tt: the model from f0 - 15 to f0 + 15 MHz, its copy moved by the paths' delay difference, and the transistors at seven tones (lock bench of the same run).

.. figure:: curve_frame.png

   Decision signal fp - fn and data over the frame at 2 mV with ripple, tt (rx_2mv_ripple of the same run). The comparator's static pre-amplifier keeps its latch's kick off fp and fn: the largest excursion of either within 5 ns of a clk edge was 19.4 mV in this run, where the bare latch of earlier commits kicked them about 0.8 V. That excursion also holds the filter's own carrier ripple, seen here as scallops on fp and fn, and the step of the supply ripple, whose edge the bench lands 0.5 ns ahead of each clk edge.

.. figure:: curve_error_rate.png

   Bit error rate of the model over 10,000 bits against the tone at the pins, tt, with the preamplifier's input noise from .noise (``make ber-curve`` on commit a1e746c, before the core was drawn, and not rerun on the drawn core; run folder build/ber_curve: 561, 76 and 4 errors at 0.3, 0.4 and 0.5 mV, none at 0.7 and 1.0 mV). Its record at 0.7 mV gave the same figures as the model_ber run of the CI run of that commit. At 0.5 mV the model's lock sides are 11.64 and 11.25 MHz below and above f0 (lock bench of the CI run of that commit), little more than the 10 MHz between f0 and each tone, and the decision signal's spread is 28.0 mV against 19.5 mV at 0.7 mV. A record at 0.5 mV without the noise was not run on this commit. Below 0.5 mV the injector's limiting transfer is extrapolated from drives of 0.5 mV and more. Records without an error are drawn at one error in 10,000 bits, as a bound.

.. figure:: preamp_layout.png

   The drawn preamplifier (``make layout-png``).
