Fumir body-coupled BFSK receiver
================================

Description
-----------

Fumir is a receiver IP for the radio of a wearable chip, in SKY130 on the 1.8 V devices. It demodulates 5 Mb/s binary FSK, 0 at 40 MHz and 1 at 60 MHz, from a capacitive body channel, and gives zero bit errors at 2 mV peak differential at its pins while a digital neighbour puts 50 mV of ripple on its supply, from 1.62 to 1.98 V and 0 to 85 C.

The tone injection-locks a four-stage differential ring that is trimmed to run free at 50 MHz. A copy cell reproduces the phase that the injected current alone would give the ring's first node, and by Adler's relation the ring settles at arcsin((w0 - winj) / wL) from the copy, lagging at 60 MHz and leading at 40 MHz. A pair of phase-frequency detectors, on the rising and on the falling edges, turns the sign of that phase into the duty of their pulses, an RC filter averages them, and a latched comparator clocked at mid-bit decides the bit. The path is fully differential up to the detector, so supply ripple reaches the decision only through mismatch, and no regulator is needed beside the baseband logic.

Block diagram
-------------

.. code-block:: text

            preamp (drawn)             limiter        ring, replica_bias, trim_dac
   inp ──► stage 1 ─C─ stage 2 ──────► 2 cells ──┬──► inj_pair → stage 1 … 4 ─C─► 2 buffers ─C─► d2s ──┬──► ring_clk
   inn ──► cmfb_amp 1  cmfb_amp 2      (inj_en)  │                                                      │ fb
           cm_ref                                └──► copy_cell ─C─► 2 buffers ─C────────────────► d2s ──┤ ref
                                                                                                          ▼
                                  clk ──► comparator ◄── fp, fn ── det_filter ◄── UP, DN rise and fall ── edge_pair
                                              │
                                             data

C marks an AC coupling. The on-chip trim search (module trim_search) sits beside the receiver, reads ring_clk and clk, and drives trim4 to trim0 and inj_en.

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

Min and max are the least and greatest of the corners tt, ss_cold and ff_hot, and typ is tt. tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with high poly and MIM values, and ff_hot is ff at 1.98 V and 85 C with low ones. Every figure is from the CI run of ``.ci/run`` on a clean clone of commit a1e746c (``signoff run signoff/fumir.toml``, and ``signoff run signoff/gain_crossing.toml`` for the gain at ff, 1.62 V, 85 C). The netlist column says what each figure was simulated on: the preamplifier's C-only extraction of its drawn layout with every other block as schematic with estimated wire loads, the schematic alone, or the Verilog-A model with parameters from block runs at the same corner.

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
     - extracted preamplifier
   * - Bit errors, 31-bit PRBS5
     - 1 mV peak
     -
     - 0
     - 0
     - errors
     - extracted preamplifier
   * - Bit errors, worst of 5 mismatch samples
     - 2 mV peak with ripple, tt
     -
     - 0
     - 0
     - errors
     - extracted preamplifier
   * - Decision margin, least of the frame
     - 2 mV peak with ripple
     - 81.4
     - 113.8
     - 172.2
     - mV
     - extracted preamplifier
   * - Decision margin, least of the frame
     - 1 mV peak
     - 88.4
     - 124.3
     - 188.1
     - mV
     - extracted preamplifier
   * - Bit error rate, 10,000 bits of PRBS9
     - 0.7 mV peak, tt, noise from .noise
     -
     - 0
     -
     -
     - model
   * - Preamplifier gain, pins to output
     - 60 MHz
     - 32.4
     - 34.6
     - 35.5
     - dB
     - extracted
   * - Preamplifier gain, pins to output
     - 40 MHz
     - 35.3
     - 37.7
     - 38.9
     - dB
     - extracted
   * - Input noise density at the pins
     - 50 MHz, estimate from .noise
     - 7.3
     - 8.0
     - 9.5
     - nV/sqrt(Hz)
     - extracted
   * - Supply-to-differential rejection, worst of 10 mismatch samples
     - 50 MHz, tt
     - 35.7
     -
     -
     - dB
     - extracted
   * - Output common mode of either preamplifier stage against vcm
     -
     -
     - 47.6
     - 105.8
     - mV
     - extracted
   * - Phase margin, first common-mode loop
     -
     - 101.2
     - 101.2
     - 105.9
     - deg
     - schematic
   * - Phase margin, second common-mode loop
     -
     - 63.5
     - 69.2
     - 76.1
     - deg
     - schematic
   * - Phase margin, replica-bias loop, worse of codes 0 and 31
     -
     - 55.6
     - 79.6
     - 89.0
     - deg
     - schematic
   * - Free-running frequency after trim
     - trim codes 19, 13 and 10 at ss_cold, tt and ff_hot, 2 mV with ripple
     - 49.63
     - 49.91
     - 49.91
     - MHz
     - extracted preamplifier
   * - Trim residual
     - 2 mV with ripple
     - 0.09
     - 0.09
     - 0.37
     - MHz
     - extracted preamplifier
   * - One-sided lock range, smaller side
     - 2 mV peak
     - 13.59
     - 14.38
     - 14.38
     - MHz
     - extracted preamplifier
   * - One-sided lock range, upper side
     - 2 mV peak
     - 17.50
     - 20.23
     - 20.23
     - MHz
     - extracted preamplifier
   * - One-sided lock range, lower and upper side
     - 2 mV peak
     - 13.20, 15.94
     - 14.38, 18.28
     - 14.77, 18.67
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
     - 0.0, 9.7
     - 5.6, 9.7
     - %
     - model
   * - Model against transistors, phase between the paths
     - 60 MHz tone, 2 mV
     - 0.1
     - 1.7
     - 3.3
     - deg
     - model
   * - Model against transistors, phase between the paths
     - 40 MHz tone, 2 mV; over the 5 deg of the project's row at tt and ss_cold
     - 4.0
     - 7.5
     - 9.8
     - deg
     - model
   * - One-sided lock range, smaller side
     - 1 mV peak
     - 13.20
     - 13.59
     - 13.59
     - MHz
     - extracted preamplifier
   * - Phase of the ring behind the copy
     - 60 MHz tone, 2 mV
     - 30.1
     - 32.2
     - 40.0
     - deg
     - extracted preamplifier
   * - Phase of the ring behind the copy
     - 40 MHz tone, 2 mV
     - -41.6
     - -40.3
     - -40.3
     - deg
     - extracted preamplifier
   * - Signal at the injection pair's gates, least peak
     - 1 mV tones at 40 and 60 MHz; under the 200 mV budget
     - 164.3
     - 166.0
     - 181.7
     - mV
     - extracted preamplifier
   * - Injection pair's current, fundamental
     - 1 mV tones at 40 and 60 MHz; a rerun of the injection bench after the CI run, with the held pair biased as the ring's
     - 10.1
     - 10.1
     - 11.0
     - uA
     - extracted preamplifier
   * - Bias loops settled after the supply ramp
     - from all nodes at zero
     - 1499
     - 1499
     - 1731
     - ns
     - extracted preamplifier
   * - Ring running after the supply ramp
     - trim code 0
     - 1153
     - 1446
     - 1764
     - ns
     - extracted preamplifier
   * - Power from vdd and ibias
     - 2 mV with ripple
     - 2.28
     - 2.54
     - 3.03
     - mW
     - extracted preamplifier
   * - Least Vds - Vdsat of every tail and bias device
     - trimmed code and codes 0 and 31
     - 137.3
     - 201.8
     - 243.5
     - mV
     - extracted preamplifier
   * - Trim DAC's worst DNL over the 32 codes
     -
     - 0.002
     - 0.004
     - 0.042
     - LSB
     - schematic
   * - Trim step
     - each of the 31 steps
     - 2.06
     - 2.16
     - 2.17
     - % of the tail current at code 16
     - schematic
   * - Comparator kick on fp and fn
     - within 5 ns of a clk edge, 2 mV with ripple; an upper bound, with the filter ripple and the supply step
     - 11.1
     - 13.3
     - 15.3
     - mV
     - extracted preamplifier
   * - Preamplifier gain, pins to output
     - 60 MHz at ff, 1.62 V, 85 C, low passives
     - 32.0
     -
     -
     - dB
     - extracted

The model's lower and upper lock edges follow the transistors' within 10%, with the upper side the wider in both, and its phase between the paths at 60 MHz within 3.3 deg. At 40 MHz its phase reads 4.0 to 9.8 deg less than the transistors', over the project's 5 deg at tt and ss_cold (Model, Agreement).

Power by block
--------------

Supply current of each block in uA, after trim, over ten bits at 2 mV, from ``make power`` on commit 007568a (bench power, run folder build/power). The dummy injection pairs' half tails, now saturated, carry their full share, which raised the ring, copy path and limiter currents at ss_cold most; the comparator's static pre-amplifier draws about 6 uA at tt.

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
     - 105.1
     - 102.3
     - 115.1
   * - trim DAC
     - 66.0
     - 65.1
     - 69.3
   * - replica bias
     - 73.0
     - 72.5
     - 79.7
   * - ring with tap buffers and dummies
     - 314.5
     - 306.0
     - 343.8
   * - copy path
     - 209.8
     - 204.2
     - 229.5
   * - both d2s
     - 78.2
     - 82.4
     - 93.3
   * - edge pair and filter
     - 61.6
     - 71.6
     - 91.3
   * - comparator
     - 5.0
     - 7.2
     - 10.1
   * - ibias reference
     - 10
     - 10
     - 10
   * - total
     - 1407.0
     - 1409.3
     - 1530.6
   * - power
     - 2.28 mW
     - 2.54 mW
     - 3.03 mW

Trim
----

The ring's tail current, and with it the free-running frequency, rises with the trim code. Each code adds 2.2% of the tail current at code 16, which is about 1 MHz at tt, and the range covers 50 MHz plus and minus 30% at every corner. The search runs once after reset with inj_en low, so a tone at the input does not pull the ring while it is timed. It steps the code by successive approximation from code 16, MSB first, keeping a trial bit while the ring is at or below 50 MHz, and then applies the nearer of codes c and c + 1.

The on-chip search (rtl/trim_search.sv) counts ring_clk edges over 32 clk cycles a code, 0.156 MHz a count with 320 counts at 50 MHz, after two cycles of settling at each code change. The count is made in the ring_clk domain with the window synchronised in and is handed back under an acknowledge. A code that ends at 0 with the ring above 50 MHz, or at 31 with the ring below it, by more than four counts (0.625 MHz) sets the pinned output with done. The search is described in Trim search, with its ports, registers and timing.

Start-up sequence
-----------------

#. Ramp vdd and apply ibias. The common-mode loops of the preamplifier and the replica bias settle, and the ring starts at any code (start-up bench at code 0).
#. Release the search's reset. The search holds inj_en low and applies code 16.
#. After five or six windows of 39 clk cycles (39.3 or 47.1 us after reset in the trim_logic run), the search applies its code and raises inj_en and done.
#. From the next bit on, data is valid at each rising edge of clk.

In the start-up bench of the same CI run the bias loops settled 1499, 1731 and 1523 ns after the start of the supply ramp at tt, ss_cold and ff_hot, and the ring ran at full swing after 1446, 1764 and 1153 ns. At ss, 1.62 V, 0 C with low passives, the slowest crossing for the ring's start, the figures were 1482 and 1433 ns (signoff/startup_crossing.toml). The search therefore may start 2 us after the supply is up.

Application circuit
-------------------

The electrodes couple to the body through about 10 pF each, and are modelled in every bench as a differential source behind 100 ohm and 10 pF on each side, with 1 pF of pad capacitance at each pin. The pins are AC coupled and biased on chip, so the electrodes connect to inp and inn directly.

The bit clock comes from the baseband logic at 5 MHz with its rising edge at mid-bit. data is sampled at the end of the bit, on the next rising edge of clk. The supply is shared with the baseband logic, and no regulator is needed. 50 mV of square ripple at 12.5 MHz gave no bit error with its edge from 0.5 to 35 ns ahead of each clk edge (Ripple phase against the bit clock). ibias is a 10 uA reference, for example from the chip's bandgap current.

Curves
------

The curves are generated by fumir/curves.py (``make curves``) from the runs named under each.

.. figure:: curve_preamp_gain.png

   Preamplifier gain from the pins to its output, extracted, at the three corners (preamp_ac of the CI run of commit a1e746c). The band from 40 to 60 MHz is shaded.

.. figure:: curve_lock_range.png

   One-sided lock range, smaller side, against the tone at the pins: the model at seven levels, the transistors at 1 and 2 mV (lock bench of the same run).

.. figure:: curve_adler.png

   Phase of the ring behind the copy against the tone at 2 mV, tt: the model from f0 - 15 to f0 + 15 MHz, its copy moved by the paths' delay difference, and the transistors at seven tones (lock bench of the same run).

.. figure:: curve_frame.png

   Decision signal fp - fn and data over the frame at 2 mV with ripple, tt (rx_2mv_ripple of the same run). The comparator's static pre-amplifier keeps its latch's kick off fp and fn: the largest excursion of either within 5 ns of a clk edge was 13.3 mV in this run, where the bare latch of earlier commits kicked them about 0.8 V. That excursion also holds the filter's own carrier ripple, seen here as scallops on fp and fn, and the step of the supply ripple, whose edge the bench lands 0.5 ns ahead of each clk edge.

.. figure:: curve_error_rate.png

   Bit error rate of the model over 10,000 bits against the tone at the pins, tt, with the preamplifier's input noise from .noise (``make ber-curve`` on commit a1e746c, run folder build/ber_curve: 561, 76 and 4 errors at 0.3, 0.4 and 0.5 mV, none at 0.7 and 1.0 mV). Its record at 0.7 mV gave the same figures as the model_ber run of the CI run of that commit. At 0.5 mV the model's lock sides are 11.64 and 11.25 MHz below and above f0 (lock bench of the same CI run), little more than the 10 MHz between f0 and each tone, and the decision signal's spread is 28.0 mV against 19.5 mV at 0.7 mV. A record at 0.5 mV without the noise was not run on this commit. Below 0.5 mV the injector's limiting transfer is extrapolated from drives of 0.5 mV and more. Records without an error are drawn at one error in 10,000 bits, as a bound.

.. figure:: preamp_layout.png

   The drawn preamplifier (``make layout-png``).
