Trim search
===========

The trim search (rtl/trim_search.sv, module ``trim_search``) sets the ring's 5-bit trim code at start-up against the 5 MHz bit clock. It counts rising edges of ring_clk over a window of 32 clk cycles, which is 6.4 us, 0.156 MHz a count and 320 counts at 50 MHz. It steps the code by successive approximation from code 16, MSB first, and keeps a trial bit when the count is at most 320, because a higher code runs faster. It then compares codes c and c + 1 and applies the one whose count is nearer 320, or c on a tie. inj_en is held low for the whole search, so a tone already at the input does not pull the ring, and rises together with done once the final code is applied. A count already taken is used again, so the search needs five windows, or six when code 0 or code c + 1 was not yet measured.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 5 MHz bit clock, the same pin as the receiver's clk
   * - reset_n
     - input
     - active-low reset, asynchronous to both clocks; a new search needs a new reset
   * - ring_clk
     - input
     - the receiver's buffered ring clock
   * - trim[4:0]
     - output
     - trim code to trim4 to trim0 of the receiver, trim[4] is the MSB; 16 during reset
   * - inj_en
     - output
     - low during reset and the search, high from done on
   * - done
     - output
     - high once the final code is applied, until the next reset
   * - pinned
     - output
     - valid with done; high when the code ended at 0 with the ring above 50 MHz, or at 31 with the ring below it, by more than the trim residual

The pinned flag is set when the final code is 0 and its count exceeds 324, or the final code is 31 and its count is below 316. Four counts are 0.625 MHz, so the flag is set from an error between 0.625 and 0.94 MHz on, which brackets the residual limit of 0.7 MHz within one count.

Clock domains
-------------

The counter runs on ring_clk. The window enable (``gate``) is set and cleared on clk and passes two ring_clk flip-flops. On the first ring edge of a window the counter loads 1, it counts every ring edge while the window is open, and it holds its value once the window closes. It saturates at 1023 (160 MHz), so a very fast ring still reads as above target.

The ring domain returns the window one ring edge later as an acknowledge, which passes two clk flip-flops. The count is taken into ``measured`` on the clk edge that first sees the acknowledge low after it was high. By then the count has been still for at least one clk period, so no bit of the bus is sampled while it changes. A ring that does not acknowledge within 8 clk cycles of the window's end reads as a count of 0, so a stopped ring ends at code 31 with pinned set. The acknowledge returns in time from a ring above about 3 MHz. A slower ring may read as 0, which leads to the same decisions, because its count is far below the target anyway.

Reset is asserted at once in both domains and released through a two-stage synchroniser in each. The ring domain stays in reset until ring_clk runs.

Timing from reset to done
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - clk cycles
     - Note
   * - reset synchroniser
     - 2
     - once, after reset_n rises
   * - settling after a code change
     - 2
     - the ring is not counted while the trim DAC settles
   * - window
     - 32
     - ring_clk edges counted
   * - handshake
     - 3
     - with the ring between 35 and 65 MHz; 8 at most
   * - record and plan
     - 2
     - the count is compared, and the next code applied
   * - one window in all
     - 39
     - 7.8 us

In the trim_logic run of ``make logic`` (build/logic/bench) done rose 39.30 us after reset_n with five windows and 47.10 us with six. In the trim_reset run (build/logic/reset) a stopped ring reached done 223 clk cycles after reset, and a running ring 198 cycles after reset.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - Register
     - Bits
     - Clock
     - Contents
   * - clk_reset_chain, ring_reset_chain
     - 2, 2
     - clk, ring_clk
     - reset synchronisers
   * - gate
     - 1
     - clk
     - window open
   * - gate_meta, gate_sync, gate_last
     - 3
     - ring_clk
     - window synchroniser, and the acknowledge source
   * - count
     - 10
     - ring_clk
     - ring edges in the window
   * - acknowledge_meta, acknowledge
     - 2
     - clk
     - acknowledge synchroniser
   * - state
     - 3
     - clk
     - SETTLE, COUNT, DRAIN, RECORD, PLAN, FINISHED
   * - phase
     - 2
     - clk
     - APPROXIMATE, then LOWER (code 0 measured) or UPPER (code c + 1 measured)
   * - timer
     - 6
     - clk
     - cycles within a step
   * - bit_index
     - 3
     - clk
     - successive-approximation bit, 4 down to 0
   * - seen
     - 1
     - clk
     - the acknowledge rose in this window
   * - measured
     - 10
     - clk
     - count of the last window, 0 when the ring did not acknowledge
   * - kept, kept_count, kept_valid
     - 5, 10, 1
     - clk
     - code c kept so far and its count
   * - above, above_count, above_valid
     - 5, 10, 1
     - clk
     - last trial rejected and its count, the lowest code above c that was measured
   * - trim, inj_en, done, pinned
     - 5, 1, 1, 1
     - clk
     - outputs

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Parameter
     - Default
     - Meaning
   * - WINDOW_CYCLES
     - 32
     - window in clk cycles, at most 64
   * - SETTLE_CYCLES
     - 2
     - clk cycles skipped after each code change
   * - HANDSHAKE_CYCLES
     - 8
     - clk cycles allowed for the acknowledge to fall
   * - COUNT_BITS
     - 10
     - counter width
   * - TARGET_COUNT
     - 320
     - 50 MHz times the window
   * - RESIDUAL_COUNT
     - 4
     - counts of error that a pinned code may keep

Constraints
-----------

rtl/trim_search.sdc declares clk at 200 ns and ring_clk at 14 ns (71 MHz). The clocks are asynchronous. Every path between them, and from reset_n, is held to 5 ns by ``set_max_delay -ignore_clock_latency`` and has no hold check. ``set_clock_groups -asynchronous`` is not used, because OpenSTA then drops the max delay and no crossing is timed at all (in a scratch OpenSTA session on the synthesised netlist, report_checks found no path between the clocks with both commands and the worst crossing with the max delay alone). Outputs are timed to 40 ns before the next clk edge. The SDC sets the 5% derate on cells and nets, early and late, so the flow repairs against it too.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Bench
     - What it runs
     - Prints
   * - trim_logic
     - the Icarus testbench benches/trim_search_tb.sv over 44 synthetic tables (every code as the nearest, the nearer of two codes on either side, steep, shallow and coarse slopes, both ends within and beyond the residual, a saturated count, a ring at 2 MHz), then ten ngspice runs with the search in Icarus through d_cosim, driving ring_model from the code through a frequency table, with a 60 MHz tone of 90 mV peak at injector_model's input from the start
     - one line a case, failures
   * - trim_reset
     - benches/trim_reset_tb.sv in Icarus: reset after an unknown start with the ring stopped, a reset while the ring starts from an unknown level, and a reset in the middle of a window; every output checked on both clk edges from the first release, and at the end
     - unknown_outputs, checks
   * - trim_flow
     - the stock OpenROAD flow on sky130hd, then one OpenROAD session a corner on 6_final.odb
     - violations, slacks

A d_cosim case passes when the code found is the one whose table frequency is nearest 50 MHz, pinned is set exactly where that code is 0 or 31 and more than 0.7 MHz off, inj_en stays low until done and is high after it, the ring runs within 0.2 MHz of its table at every code held during the search, and, unless pinned, the ring runs at 60 MHz within 0.05 MHz over the last 3 us after done. The ring model gets a first-harmonic sensitivity that gives a one-sided lock range of 15 MHz (within the 13 to 20 MHz budget) from the injector's 10 uA limited current. The ten tables are nominal (1.25 MHz a code), steep, shallow, curved, a slow and a fast offset, both ends within the residual, every code above target and every code below it. No case depends on less than two counts.

The planted fault tests/faults/sar_compare_slip.patch keeps the trial bit when the count is at or above the target. With it applied to a scratch copy, trim_logic printed failures = 62 (44 behavioural cases and 18 failed checks of the ten d_cosim cases), and without it failures = 0 (build/logic/bench).

Flow
----

flow/config.mk runs the flow's own Makefile with CORNERS = slow fast, the kit's ss_100C_1v60 and ff_n40C_1v95 libraries, a hold margin of 0.2 ns, OR_SEED 7 and 2 cores, under build/. The kit has no view at 1.98 V, so the fast corner is timed at 1.95 V, and the slow corner at 1.60 V and 100 C covers 1.62 V at 85 C. fumir/trim_flow.py then times the final database one corner at a time with the committed SDC, propagated clocks, recovery and removal checks, and parasitics that it extracts with the platform's rules, which are typical for both corners. It counts as violations the detailed router's last violation count (or the entries of its report, where there are more), antenna nets, check_setup lines and warnings, and slew and capacitance violations. It fails when the flow, a report or a figure is missing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure (build/logic/flow, ``make flow``)
     - Value
     - Row
   * - violations (routing, antenna, check_setup, slew and load)
     - 0
     - flow_violations, at most 0
   * - setup slack, slow
     - 3.419 ns
     - flow_setup_slow, at least 0
   * - hold slack, slow
     - 0.388 ns
     - flow_hold_slow, at least 0
   * - setup slack, fast
     - 4.542 ns
     - flow_setup_fast, at least 0
   * - hold slack, fast
     - 0.136 ns
     - flow_hold_fast, at least 0

The worst setup path at both corners is the count into ``measured`` against its 5 ns bound. Synthesis gave 454 cells of 4568 um2, placed in a die of 125.4 by 125.4 um.
