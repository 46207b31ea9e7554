# Fumir

Fumir is a body-coupled BFSK receiver IP in SKY130 on the 1.8 V devices. It demodulates 5 Mb/s binary FSK, 0 at 40 MHz and 1 at 60 MHz, from a capacitive body channel, at 1.62 to 1.98 V and 0 to 85 C. The tone injection-locks a trimmed four-stage differential ring that runs free at 50 MHz. A copy cell reproduces the phase that the injected current alone would give the ring's first node, and the sign of the Adler angle between ring and copy is the bit: the ring lags at 60 MHz and leads at 40 MHz. Everything up to the phase detector is fully differential, so supply ripple reaches the decision only through mismatch. The detector is a pair of phase-frequency detectors, one on the rising and one on the falling edges, so a static offset in either path, which moves the two edges in opposite directions, cancels in the filter.

```
         preamp (drawn)             limiter        ring, replica_bias, trim_dac
inp ──► stage 1 ─C─ stage 2 ──────► 2 cells ──┬──► inj_pair → stage 1 … 4 ─C─► 2 buffers ─C─► d2s ──┬──► ring_clk
inn ──► cmfb_amp 1  cmfb_amp 2      (inj_en)  │                                                      │ fb
        cm_ref                                └──► copy_cell ─C─► 2 buffers ─C────────────────► d2s ──┤ ref
                                                                                                       ▼
                               clk ──► comparator ◄── fp, fn ── det_filter ◄── UP, DN rise and fall ── edge_pair
                                           │
                                          data
```

C marks an AC coupling. The copy path and the ring's tap buffers carry the same three couplings, so both paths keep the same delay and only the d2s offset reaches the detector.

## Results

Each figure is from the CI run of `.ci/run` on a clean clone of commit a1e746c, on 2026-12-24, which took 29 min 6 s (ci seconds 1746) on eight cores with nothing else running. `signoff run signoff/fumir.toml` ended in SIGNOFF OPEN: every row of the specification was met at every corner, all three of its planted faults were caught, and two of the project's own rows are missed and stand in `signoff/pending` (injection_level and model_angle_40). `signoff run signoff/preamp.toml` (its planted fault caught), `signoff run signoff/gain_crossing.toml` and `signoff run signoff/startup_crossing.toml` ended in SIGNOFF PASS. A second CI run on a clean clone of commit b1acc2b, which changed only the docs, the curves and the unit tests, gave every row the same figure and the same verdicts, and took 28 min 47 s (ci seconds 1727). A third, on commit 02be375, which moved the injection bench's held pair to the ring's bias line and shared bench code, gave the same figures in every other row and the same verdicts, but took 30 min 33 s (ci seconds 1833): its receiver transients took 622 to 727 s against 572 to 709 s for the same runs before, so the 30-minute aim holds only while the machine runs at its faster speed, and it stands in `signoff/pending`. The preamplifier is the C-only extraction of its drawn layout in every bench that includes it, and every other block is schematic with estimated wire loads. tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with high passives, ff_hot is ff at 1.98 V and 85 C with low passives.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| errors at 1 mV peak, 31-bit PRBS5 | at most 0 | 0 | 0 (stretch) | 0 (stretch) | extracted preamplifier | met |
| errors at 2 mV peak with 50 mV ripple | at most 0 | 0 | 0 | 0 | extracted preamplifier | met |
| errors at 2 mV with ripple, worst of 5 mismatch samples at tt | at most 0 | 0 | | | extracted preamplifier | met |
| preamplifier gain at 60 MHz | at least 30 dB | 34.6 dB | 35.5 dB | 32.4 dB | extracted | met |
| supply rejection at 50 MHz, worst of 10 mismatch samples at tt | at least 35 dB | 35.7 dB | | | extracted | met |
| phase margin, first common-mode loop | at least 55 deg | 101.2 | 105.9 | 102.4 | schematic | met |
| phase margin, second common-mode loop | at least 55 deg | 69.2 | 76.1 | 63.5 | schematic | met |
| phase margin, replica loop, worse of codes 0 and 31 | at least 55 deg | 79.6 | 55.6 | 89.0 | schematic | met |
| loops settled after the supply ramp | at most 2000 ns | 1499 | 1731 | 1523 | extracted preamplifier | met |
| ring running after the supply ramp | at most 2000 ns | 1446 | 1764 | 1153 | extracted preamplifier | met |
| one-sided lock range at 2 mV, smaller side | at least 10 MHz | 14.38 | 13.98 | 13.59 | extracted preamplifier | met |
| power | at most 3.6 mW | 2.54 mW | 2.28 mW | 3.03 mW | extracted preamplifier | met at tt |
| common-mode error of the preamplifier (the project's own row) | at most 150 mV | 47.6 | 105.8 | 20.3 | extracted | met |
| least Vds - Vdsat of every tail and bias device, trimmed code and codes 0 and 31 (the project's own row) | at least 50 mV | 201.8 | 137.3 | 243.5 | extracted preamplifier | met |
| trim DAC's worst DNL over the 32 codes (the project's own row) | at most 0.5 LSB | 0.004 | 0.042 | 0.002 | schematic | met |
| largest move of fp or fn within 5 ns of a clk edge, kick, filter ripple and supply step together (the project's own row) | at most 50 mV | 13.3 | 11.1 | 15.3 | extracted preamplifier | met |
| least peak at the injection pair's gates, 1 mV tones at 40 and 60 MHz (the project's own row) | at least 200 mV | 166.0 | 164.3 | 181.7 | extracted preamplifier | missed, pending |
| Adler half range isf1 I1 / (4 pi) from the model's block runs (the project's own row) | at least 10 MHz | 14.76 | 14.95 | 13.53 | model, extracted preamplifier | met |
| preamplifier gain at 60 MHz at ff, 1.62 V, 85 C, low passives (the project's own row) | at least 31.5 dB | | | | extracted | met, 32.0 dB |
| start-up at ss, 1.62 V, 0 C, low passives, trim code 0 (the project's own rows) | at most 2000 ns | | | | extracted preamplifier | met |
| model's one-sided lock range at 2 mV against the transistors' | at most 15% | 0.0% | 5.6% | 2.9% | model | met |
| model's upper lock edge against the transistors' (the project's own row) | at most 15% | 9.7% | 7.7% | 8.9% | model | met |
| model's lower lock edge against the transistors' (the project's own row) | at most 15% | 0.0% | 5.6% | 2.9% | model | met |
| model's phase between the paths at 60 MHz against the transistors' (the project's own row) | at most 5 deg | 1.7 | 0.1 | 3.3 | model | met |
| model's phase between the paths at 40 MHz against the transistors' (the project's own row) | at most 5 deg | 7.5 | 9.8 | 4.0 | model | missed at tt and ss_cold, pending |
| bit error rate over 10,000 bits at 0.7 mV, noise from .noise (stretch) | at most 1e-3 | 0 | | | model | met |
| trim search's bench around the ring model | 0 failures | 0 | | | logic and model | met |
| outputs unknown after reset in Icarus | 0 | 0 | | | logic | met |
| routing and rule violations of the routed trim search | 0 | 0 | | | sky130hd | met |
| setup and hold slack, slow corner, 5% derate | at least 0 ns | 3.42, 0.39 ns | | | sky130hd | met |
| setup and hold slack, fast corner, 5% derate | at least 0 ns | 4.54, 0.14 ns | | | sky130hd | met |

The start-up rows ran in signoff/startup_crossing.toml and gave 1433.5 ns for the ring and 1482.2 ns for the loops, and the gain row at ff_low_hot in signoff/gain_crossing.toml. Other figures from the same run: decision margins at 2 mV with ripple of 114, 81 and 172 mV at tt, ss_cold and ff_hot, and 108, 91, 115, 124 and 89 mV in mismatch samples 1 to 5; 124 mV at 1 mV and tt. The comparator kick was 12.6 to 13.9 mV in the five mismatch samples. That figure also holds the filter's own carrier ripple and the step of the supply ripple, which the bench lands 0.5 ns ahead of each clk edge, so it bounds the kick from above: without ripple (rx_1mv) it was 9.0, 8.3 and 13.9 mV at tt, ss_cold and ff_hot. Trim codes 13, 19 and 10 with residuals of 0.09, 0.28 and 0.37 MHz, each search in five windows. The transistors' lock edges at 2 mV were 14.38 and 20.23 MHz below and above f0 at tt, 13.98 and 20.23 MHz at ss_cold and 13.59 and 17.50 MHz at ff_hot, and the model's 14.38 and 18.28, 14.77 and 18.67, and 13.20 and 15.94 MHz. The phase between the paths was 32.2 and minus 40.3 degrees at 60 and 40 MHz at tt and minus 10.2 degrees at the trimmed free-running frequency, against 30.5, minus 32.8 and minus 1.8 degrees for the model (Model, Agreement). The one-sided lock range at 1 mV was 13.6 MHz at tt, on a bisection step of 0.39 MHz. At the injection pair's gates 1 mV gave at least 166.0, 164.3 and 181.7 mV at tt, ss_cold and ff_hot, each least at 60 MHz, where the limiter's input is only 53, 59 and 42 mV, so the injection pair is not quite fully switched there (Design failures, Signal at the injection pair below its budget). The duty of ref and fb over the frame is 54.9 and 54.7% at tt. Supply rejection ranged from 35.7 to 49.3 dB over the ten samples. The loops bench, biased from the bias block as the receiver is, gave vbp at code 0 of 1.015, 0.733 and 1.338 V and at code 31 of 0.872, 0.610 and 1.140 V at tt, ss_cold and ff_hot; the replica loop's 55.6 degrees at ss_cold is at code 0, where its loop gain crosses 0 dB at 21.1 MHz. The trim DAC's steps were 2.16 to 2.17, 2.06 to 2.17 and 2.16 to 2.17% of the tail current at code 16. The error-rate record gave 0 errors in 10,000 bits with a least decision signal of 137.5 mV and an input noise estimate of 8.0 nV/sqrt(Hz). The trim search found the nearest code in 10 of 11 d_cosim cases and 44 of 45 Icarus cases, the other one in each being the listed miss msb_dip, whose code 16 runs slower than code 15 (Design failures, Trim search on a table that falls at one code), and it reached done 47.1 us after reset at the latest.

The datasheet is doc/datasheet.rst. `signoff/pending`, which CI prints, lists what is still open. The sweep records Mismatch samples at 2 mV with ripple and Ripple phase against the bit clock are from commits before the repairs of the last review (dummy tails, unit trim DAC, the preamplifier's second stage and the comparator's pre-amplifier) and were not rerun on this circuit. `make crossings` on commit 007568a, before the benches' trim was shortened and the lock bench took the receiver's wire estimates, met every row at all eight crossings of sweeps/crossings.toml, as recorded in Crossings of the operating ranges: 0 errors at 2 mV with ripple (least decision margin 74.7 mV, at ss, 1.62 V, 85 C), the extracted preamplifier's gain at least 32.0 dB (ff, 1.62 V, 85 C, low passives), pm_cmfb2 at least 65.1 deg (ff, 1.98 V, 0 C), pm_replica at least 58.0 deg (ss, 1.98 V, 0 C), the tail headroom at least 67.2 mV (ss, 1.62 V, 0 C, low passives), the comparator kick at most 22.3 mV (ff, 1.98 V, 85 C, high passives), the lock range at least 13.6 MHz and the ring running after 1669 ns at the latest.

## Ports

The subcircuit line is `.subckt fumir_rx vdd vss inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | electrodes, AC coupled, biased on chip |
| ibias | input | 10 uA reference current into a diode-connected NMOS |
| trim4 to trim0 | input | ring tail-current trim, CMOS levels, trim4 is the MSB, each code 2.2% of the tail current at code 16 (about 1 MHz at tt) |
| inj_en | input | high to inject; held low during the trim search, so a tone already present does not pull the ring |
| clk | input | 5 MHz bit clock, rising at mid-bit |
| data | output | 1 for the 60 MHz tone, valid from clk rising plus the comparator delay to the next rising edge |
| ring_clk | output | buffered CMOS copy of the ring, for the trim search |

## Polarity

| Tone | Ring against copy | edge_pair | det_filter | data |
|---|---|---|---|---|
| 60 MHz | lags | UP pulses on both edges | fp above fn | 1 |
| 40 MHz | leads | DN pulses on both edges | fn above fp | 0 |

## Use

```
python3 -m pip install -r requirements.txt && make rx
make test
```

The first command draws the preamplifier and runs the receiver at 1 mV and tt (trim, source calibration and the 35-bit frame in one transient). The second runs the measurement code's tests. `make bench BENCH=lock CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs every row at every corner.

The project needs ngspice with its shared library and its d_cosim bridge to Icarus (ivlng), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, this machine's sign-off command. `signoff run signoff/fumir.toml` simulates every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/preamp.toml` checks the drawn preamplifier (DRC, LVS, C-only extraction and its gain), and `signoff run signoff/startup_crossing.toml` runs the start-up bench at the crossing where the ring once failed to start (ss, 1.62 V, 0 C, low passives). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Each configuration plants its faults in a copy of the project and must see the row or check named below fail. Each fault aims at a short bench, because signoff reruns the row at every corner.

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| tests/faults/cmfb_gain_slip.patch | the common-mode amplifier's degeneration resistor drawn ten times wide | signoff/fumir.toml | row pm_cmfb2 (loops, an AC deck) |
| tests/faults/inj_tail_half.patch | the injection pair's tail drawn at half its width | signoff/fumir.toml | row injection_strength (injection bench) |
| tests/faults/sar_compare_slip.patch | the successive approximation keeping a bit on the wrong comparison | signoff/fumir.toml | row logic_bench (trim_logic) |
| tests/faults/pair_gate_slip.patch | both devices of each preamplifier input pair drawn on one gate net, with a `make layout` step | signoff/preamp.toml | check lvs |

| Target | What it runs |
|---|---|
| `make layout` | draws the preamplifier from layout/preamp.tcl into build/layout/preamp.gds |
| `make layout-png` | redraws doc/preamp_layout.png with KLayout |
| `make curves RUN=build/signoff/fumir/spec` | redraws the datasheet's curves from the run folders of one sign-off run and of `make ber-curve` |
| `make crossings` | preamp_ac, loops, headroom, startup, lock and rx_2mv_ripple at the eight crossings of sweeps/crossings.toml |
| `make mismatch` | rx_2mv_ripple over 30 fixed-seed samples at tt and 1.8 V, and the first 10 at 1.62 and 1.98 V |
| `make ripple-phase` | rx_2mv_ripple at tt with the ripple edge 0.5 to 35 ns ahead of each clk edge |
| `make copy-offset` | the copy path's offset against its 60 MHz amplitude over 100 samples at tt and ss_cold |
| `make model` | compiles model/*.va with OpenVAF into build/model |
| `make logic` | the trim search's bench around the ring model (trim_logic) and its reset test (trim_reset) |
| `make flow` | the trim search through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners (trim_flow) |
| `make power` | the supply current of each block after trim, at tt, ss_cold and ff_hot (bench power, which no row reads) |
| `make ber-curve` | model_ber at 0.3, 0.4, 0.5, 0.7 and 1.0 mV at tt, for the datasheet's error-rate curve |

The sweeps run outside CI. Their records are written by fumir/record.py into the pages Crossings of the operating ranges, Mismatch samples at 2 mV with ripple and Ripple phase against the bit clock, and the copy-path sweep is described in Copy-path offset.

## Layout

The preamplifier with both common-mode loops, cm_ref, the coupling capacitors and the bias resistors is drawn by layout/preamp.tcl on the kit's device generators. Both input pairs are common-centroid with dummies at the ends, the two halves are mirror images, and every differential pair of nets runs side by side between vss shields. Each common-mode amplifier's split resistor is drawn in its own row between the amplifier's tails and pair, and the second amplifier is stacked the other way up, so that its output diode sits next to the loads it drives. The extracted netlist (capacitance only) replaces the schematic in every bench that includes the preamplifier, and those benches print `preamp_extracted = 1` and fail on any other netlist. The loops bench breaks the common-mode loops with Tian probes, which an extracted subcircuit can't take, so it stays a schematic deck of the leaf cells with the extraction's net capacitances as its wire estimates.

![preamplifier layout](doc/preamp_layout.png)

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one block a file, hand-written SPICE on the kit's devices; cells.toml, the cell library that the configurations include |
| model/ | the Verilog-A model for OpenVAF: preamplifier, limiter with injection pair, ring and copy node |
| rtl/ | the trim search in SystemVerilog and its SDC |
| flow/ | the trim search's configuration of the stock OpenROAD flow on sky130hd |
| layout/ | the preamplifier's Magic script and the KLayout script that draws its picture |
| benches/ | plain ngspice decks: preamp_ac, preamp_psrr, loops, trim_dac, copy_offset; the trim search's Icarus testbenches and d_cosim wrapper; startup.toml, the start-up bench that two configurations include |
| fumir/ | the command benches (rx, lock, injection, startup, model_ber, trim_logic, trim_reset, trim_flow) with source generation, trim search, period timing, scoring, the model's parameter extraction, the extracted-netlist check, the sweep records and the datasheet's curves |
| tests/ | pytest tests of the measurement code; test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | configurations of the sweeps that CI does not run |
| doc/ | the datasheet, the model, the trim search, the error-rate record, design review, design failures, the sweep records and the pictures |

## Trim

The benches trim as the on-chip search will: successive approximation from code 16, MSB first, then the nearer of c and c + 1. The first window opens 0.4 us after the operating point, each lasts 0.3 us, and the last seven ring periods of a window, after at least 0.1 us, are timed from interpolated crossings of ring_clk. The search measures five codes, and code 0 as a sixth where every trial is refused. The benches raise inj_en after the fifth window, at 1.9 us, or at the end of a sixth, which then runs into the unscored preamble of the receiver bench. Codes are applied with `alter` on the pin sources inside the one transient, so the mismatch sample is kept. The bench fails on a residual over 0.7 MHz or on a code pinned at 0 or 31.

The ring runs with a stage gain at code 0 of 2.0 at tt and 1.7 at the coldest, slowest crossing (operating points of the start-up deck), close to its small-signal limit, so its frequency follows the conductance of its loads, which falls when hot. The vbp-gated half of each load is as wide as its diode, because at twice that width the gain at code 0 fell to 1.46 at ss, 1.62 V, 0 C with low passives and the ring did not start there. The tail current therefore comes from a reference that rises with temperature, with the poly and MIM corner and at the fast corner, and each code is 2.2% of the tail current at code 16 at every corner.

## Trim search

rtl/trim_search.sv (module `trim_search`) is the on-chip search. It counts ring_clk edges over 32 clk cycles a code (320 counts at 50 MHz, 0.156 MHz a count) after 2 cycles of settling, steps the code by successive approximation from 16 with inj_en low, applies the nearer of c and c + 1, and then raises inj_en and done. The count is made in the ring_clk domain with the window synchronised in, and is handed back under an acknowledge that passes two clk flip-flops. It is described in full in Trim search.

| Port | Direction | Description |
|---|---|---|
| clk | input | 5 MHz bit clock |
| reset_n | input | active low, asynchronous; a new search needs a new reset |
| ring_clk | input | the receiver's ring_clk, 35 to 65 MHz |
| trim[4:0] | output | to trim4 to trim0, 16 during reset |
| inj_en | output | low during reset and the search, high from done on |
| done | output | high once the final code is applied |
| pinned | output | with done: the code ended at 0 with the ring above 50 MHz, or at 31 below it, by more than 4 counts |

| Step | clk cycles |
|---|---|
| reset synchroniser, once | 2 |
| settling after a code change | 2 |
| window | 32 |
| handshake (8 at most) | 3 |
| record and plan | 2 |
| one window in all | 39 (7.8 us) |
| reset to done, five or six windows | 39.3 or 47.1 us in the trim_logic run |

| Register | Bits | Clock | Contents |
|---|---|---|---|
| clk_reset_chain, ring_reset_chain | 2, 2 | clk, ring_clk | reset synchronisers |
| gate | 1 | clk | window open |
| gate_meta, gate_sync, gate_last | 3 | ring_clk | window synchroniser and acknowledge source |
| count | 10 | ring_clk | ring edges in the window, saturating |
| acknowledge_meta, acknowledge | 2 | clk | acknowledge synchroniser |
| state, phase, timer, bit_index, seen | 3, 2, 6, 3, 1 | clk | sequencer |
| measured | 10 | clk | count of the last window, 0 when the ring did not answer |
| kept, kept_count, kept_valid | 5, 10, 1 | clk | code c kept so far and its count |
| above, above_count, above_valid | 5, 10, 1 | clk | lowest measured code above c and its count |
| trim, inj_en, done, pinned | 5, 1, 1, 1 | clk | outputs |

The SDC holds every path between the two clocks, and from reset_n, to 5 ns with `set_max_delay -ignore_clock_latency` and no hold check. The stock OpenROAD flow on sky130hd (flow/config.mk, 454 cells) is timed one corner at a time at ss 1.60 V 100 C and ff 1.95 V -40 C with a 5% derate.

## CPU

Measured in the same CI run, which took 29 min 6 s on eight cores with nothing else running. The rows of signoff/fumir.toml took 23 min 43 s and its three planted faults 3 min 38 s; the other three configurations and the setup took the rest. The receiver runs set the time: eleven of them share eight cores, so three run after the first eight, and each fault's runs share about two cores, so the injection-tail fault's three corners run in two turns. The seconds below are the benches' own wall-clock figures for single-threaded runs with about eight sharing the machine; a scratch receiver run alone took 43 to 46 s a simulated us over its first 0.4 us.

| Bench | Circuit | Simulated us a run | CPU seconds a run | Runs in CI |
|---|---|---|---|---|
| rx_1mv, rx_2mv_ripple | whole receiver | 9.0 (0.4 start-up, 1.5 trim, 0.1 to the frame, 7.0 frame) | 600 to 697 for the transient, 67 to 78 a us | 11 |
| lock | preamplifier to both d2s, then the model's block runs and searches | 23.8 | 504 to 519 transistor search, 104 to 109 block runs, 34 to 40 model | 3 |
| injection | preamplifier, limiter and ring, then the model's block runs | 2.9, then the block runs | 40 to 46 transistors, 74 to 82 block runs | 3, and 3 for a fault (105 to 109 s each) |
| headroom | whole receiver, trim then codes 0 and 31 | | 49 to 53 | 3 |
| startup | whole receiver | 3 | 90 to 104 | 3, and 1 in startup_crossing |
| model_ber | .noise, trim and block runs, then the model over 2001 us | 2001 on the model | 329 (199 for the record) | 1 |
| trim_logic | Icarus over 45 tables, then 11 d_cosim runs | | 71 | 1, and 1 for a fault (79 s) |
| trim_flow | stock OpenROAD flow, then two timing sessions | | 277 | 1 |
| trim_reset | Icarus | | about 1 | 1 |
| loops, preamp_ac, preamp_psrr, trim_dac | AC and DC decks | | 1 to 6 | 3, 3 and 1 at ff_low_hot, 10 samples, 3 |

Against the run of commit 007568a (48 min 15 s), the injection-tail fault moved from the lock bench, about 10 minutes a corner, to the injection bench (Design review, DR24). The transistor benches now trim in six 0.3 us windows from 0.4 us, scheduled for the five that the search takes except at code 0 or 1, and time seven periods a window, where they had trimmed in seven 0.5 us windows from 1 us, and the frame starts 0.1 us after inj_en instead of 0.2 us: a receiver run simulates 9.0 us instead of 11.7 us. The decks use KLU, which took 6% off the first 0.4 us of a receiver transient in that scratch run.
