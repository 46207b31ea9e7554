# Fumir

Fumir is a body-coupled BFSK receiver IP in SKY130 on the 1.8 V devices. It demodulates 5 Mb/s binary FSK, 0 at 40 MHz and 1 at 60 MHz, from a capacitive body channel, at 1.62 to 1.98 V and 0 to 85 C. The tone injection-locks a trimmed four-stage differential ring that runs free at 50 MHz. A copy cell reproduces the phase that the injected current alone would give the ring's first node, and the sign of the Adler angle between ring and copy is the bit: the ring lags at 60 MHz and leads at 40 MHz. Everything up to the phase detector is fully differential, so supply ripple reaches the decision only through mismatch. The detector is a pair of phase-frequency detectors, one on the rising and one on the falling edges, so a static offset in either path, which moves the two edges in opposite directions, cancels in the filter.

```
         preamp (drawn)             core (drawn): limiter, ring with replica_bias and trim_dac, copy path, both d2s
inp ──► stage 1 ─C─ stage 2 ──────► limiter ──┬──► inj_pair → stage 1 … 4 ─C─► 2 buffers ─C─► d2s ──┬──► ring_clk
inn ──► cmfb_amp 1  cmfb_amp 2      (inj_en)  │                                                      │ fb
        cm_ref                                └──► copy_cell ─C─► 2 buffers ─C────────────────► d2s ──┤ ref
                                                                                                       ▼
                               clk ──► comparator ◄── fp, fn ── det_filter ◄── UP, DN rise and fall ── edge_pair
                                           │
                                          data
```

C marks an AC coupling. The copy path and the ring's tap buffers carry the same three couplings, so both paths keep the same delay and only the d2s offset reaches the detector. The preamplifier and the frequency-to-phase core (ip/core.spice, from the limiter to both d2s) are drawn, and every bench simulates their C-only extractions; the bias block, the edge pair with its filter and the comparator are schematic with estimated wire loads between the blocks.

## Results

Each figure is from the CI run of `.ci/run` on a clean clone of commit c708ad5, on 2026-12-24, which took 48 min 46 s (ci seconds 2926) on eight cores with nothing else running. `signoff run signoff/fumir.toml` ended in SIGNOFF OPEN: every row of the specification was met at every corner, all three of its planted faults were caught, and two of the project's own rows are missed and stand in `signoff/pending` (injection_level and model_angle_40). `signoff run signoff/core.toml` and `signoff run signoff/preamp.toml` ended in SIGNOFF PASS with their planted layout slips caught by LVS, `signoff run signoff/startup_crossing.toml` in SIGNOFF PASS, and `signoff run signoff/gain_crossing.toml` in SIGNOFF OPEN, because the preamplifier's gain at ff, 1.62 V, 85 C with low passives fell from 32.0 to 31.3 dB with the drawn core as its load and stands in `signoff/pending`. The run took longer than the 30 minutes aimed at (CPU, below), which also stands in `signoff/pending`. A second CI run on a clean clone of commit 020093f, whose circuit is the same and whose core bench takes its bias and loads from shared code, gave the same figure in every row of signoff/fumir.toml and the same verdicts, core_phase_f0 within 0.06 deg (-8.97, -8.64 and -10.82 deg), and took 37 min 15 s (ci seconds 2235), its receiver transients 625 to 772 s. A third CI run, on a clean clone of commit 393847e on 2026-12-25 on a host that runs the benches about half as fast (core_phase 87 to 90 s in that run against 34 s), with every bench's time-out doubled by `patience = 2` in signoff/fumir.toml (CPU, below), gave every row's worst figure as the table below gives it, and the same verdicts, and took 97 min 53 s (ci seconds 5873). The preamplifier and the core are the C-only extractions of their drawn layouts in every bench; the bias block, the detector and the comparator are schematic with the estimated wire loads of the top level. tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with high passives, ff_hot is ff at 1.98 V and 85 C with low passives.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| errors at 1 mV peak, 31-bit PRBS5 | at most 0 | 0 | 0 (stretch) | 0 (stretch) | extracted preamplifier and core | met |
| errors at 2 mV peak with 50 mV ripple | at most 0 | 0 | 0 | 0 | extracted preamplifier and core | met |
| errors at 2 mV with ripple, worst of 5 mismatch samples at tt | at most 0 | 0 | | | extracted preamplifier and core | met |
| preamplifier gain at 60 MHz | at least 30 dB | 33.8 dB | 34.7 dB | 31.7 dB | extracted preamplifier and core | met |
| supply rejection at 50 MHz, worst of 10 mismatch samples at tt | at least 35 dB | 36.7 dB | | | extracted preamplifier | met |
| phase margin, first common-mode loop | at least 55 deg | 101.2 | 105.8 | 102.4 | preamplifier leaf cells with extracted wire loads | met |
| phase margin, second common-mode loop | at least 55 deg | 70.9 | 77.2 | 65.7 | preamplifier leaf cells with extracted wire loads | met |
| phase margin, replica loop, worse of codes 0 and 31 | at least 55 deg | 104.3 | 78.5 | 95.3 | extracted core | met |
| loops settled after the supply ramp | at most 2000 ns | 1500 | 1789 | 1528 | extracted preamplifier and core | met |
| ring running after the supply ramp | at most 2000 ns | 1507 | 1809 | 1179 | extracted preamplifier and core | met |
| one-sided lock range at 2 mV, smaller side | at least 10 MHz | 14.38 | 13.98 | 13.98 | extracted preamplifier and core | met |
| power | at most 3.6 mW | 2.65 mW | 2.34 mW | 3.19 mW | extracted preamplifier and core | met at tt |
| common-mode error of the preamplifier (the project's own row) | at most 150 mV | 47.6 | 105.8 | 20.3 | extracted preamplifier and core | met |
| least Vds - Vdsat of every tail and bias device, trimmed code and codes 0 and 31 (the project's own row) | at least 50 mV | 200.1 | 135.4 | 242.3 | extracted preamplifier and core | met |
| trim DAC's worst DNL over the 32 codes (the project's own row) | at most 0.5 LSB | 0.004 | 0.042 | 0.002 | extracted core | met |
| largest move of fp or fn within 5 ns of a clk edge, kick, filter ripple and supply step together (the project's own row) | at most 50 mV | 19.4 | 12.3 | 30.5 | extracted preamplifier and core | met |
| least peak at the injection pair's gates, 1 mV tones at 40 and 60 MHz (the project's own row) | at least 200 mV | 141.3 | 143.6 | 144.0 | extracted preamplifier and core | missed, pending |
| Adler half range isf1 I1 / (4 pi) from the model's block runs (the project's own row) | at least 10 MHz | 14.56 | 14.74 | 13.46 | model, extracted preamplifier and core | met |
| phase between the core's tap and copy output at its trimmed free-running frequency, the core alone (the project's own row, signoff/core.toml) | -16 to 16 deg | -8.9 | -8.6 | -10.8 | extracted core | met |
| preamplifier gain at 60 MHz at ff, 1.62 V, 85 C, low passives (the project's own row) | at least 31.5 dB | | | | extracted preamplifier and core | missed, 31.3 dB, pending |
| start-up at ss, 1.62 V, 0 C, low passives, trim code 0 (the project's own rows) | at most 2000 ns | | | | extracted preamplifier and core | met, 1476 and 1484 ns |
| model's one-sided lock range at 2 mV against the transistors' | at most 15% | 0.0% | 5.6% | 5.6% | model | met |
| model's upper lock edge against the transistors' (the project's own row) | at most 15% | 6.3% | 4.2% | 7.0% | model | met |
| model's lower lock edge against the transistors' (the project's own row) | at most 15% | 0.0% | 5.6% | 5.6% | model | met |
| model's phase between the paths at 60 MHz against the transistors' (the project's own row) | at most 5 deg | 0.6 | 1.1 | 1.5 | model | met |
| model's phase between the paths at 40 MHz against the transistors' (the project's own row) | at most 5 deg | 8.8 | 10.4 | 5.4 | model | missed, pending |
| bit error rate over 10,000 bits at 0.7 mV, noise from .noise (stretch) | at most 1e-3 | 0 | | | model | met |
| trim search's bench around the ring model | 0 failures | 0 | | | logic and model | met |
| outputs unknown after reset in Icarus | 0 | 0 | | | logic | met |
| routing and rule violations of the routed trim search | 0 | 0 | | | sky130hd | met |
| setup and hold slack, slow corner, 5% derate | at least 0 ns | 3.42, 0.39 ns | | | sky130hd | met |
| setup and hold slack, fast corner, 5% derate | at least 0 ns | 4.54, 0.14 ns | | | sky130hd | met |

Other figures from the same run: decision margins at 2 mV with ripple of 113, 86 and 164 mV at tt, ss_cold and ff_hot, and 145, 113, 108, 110 and 125 mV in mismatch samples 1 to 5; 128, 96 and 204 mV at 1 mV. The comparator kick, which also holds the filter's own carrier ripple and the step of the supply ripple that the bench lands 0.5 ns ahead of each clk edge, was 18.3 to 21.0 mV in the five mismatch samples, and 17.4, 8.7 and 32.3 mV without ripple (rx_1mv). Trim codes 16, 21 and 13 with residuals of 0.22, 0.02 and 0.21 MHz, each search in five windows. The transistors' lock edges at 2 mV were 14.38 and 18.67 MHz below and above f0 at tt, 13.98 and 18.67 MHz at ss_cold and 13.98 and 16.72 MHz at ff_hot, and the model's 14.38 and 17.50, 14.77 and 17.89, and 13.20 and 15.55 MHz. The phase between the paths was 32.8 and minus 42.0 degrees at 60 and 40 MHz at tt and minus 8.5 degrees at the trimmed free-running frequency, against 33.3, minus 33.2 and 0.1 degrees for the model (Model, Agreement). The one-sided lock range at 1 mV was 13.6 MHz at tt, on a bisection step of 0.39 MHz. At the injection pair's gates 1 mV gave at least 141.3, 143.6 and 144.0 mV at tt, ss_cold and ff_hot, each least at 60 MHz, where the limiter's input is 49.0, 54.3 and 38.3 mV (Design failures, Signal at the injection pair below its budget). The duty of ref and fb over the frame is 58.2 and 57.9% at tt. Supply rejection ranged from 36.7 to 52.2 dB over the ten samples. The loops bench gave vbp at code 0 of 1.015, 0.733 and 1.338 V and at code 31 of 0.872, 0.610 and 1.140 V at tt, ss_cold and ff_hot; the replica loop crosses 0 dB at 31.3 MHz at ss_cold and code 0, where its margin is least. The trim DAC's steps were 2.16 to 2.17, 2.06 to 2.17 and 2.16 to 2.17% of the tail current at code 16. The error-rate record gave 0 errors in 10,000 bits with a least decision signal of 154.9 mV and an input noise estimate of 8.0 nV/sqrt(Hz). The trim search found the nearest code in 10 of 11 d_cosim cases and 44 of 45 Icarus cases, the other one in each being the listed miss msb_dip, whose code 16 runs slower than code 15 (Design failures, Trim search on a table that falls at one code).

The extraction moved these figures against the CI run of commit a1e746c, whose core was schematic with estimated wire loads. The core's wiring adds 100 to 190 fF to each ring and buffer node, so the node capacitors were cut from 15 to 13.5 um to hold the free-running frequency, and the trim codes came out 16, 21 and 13 where they were 13, 19 and 10. The higher codes carry more tail current, and the power rose from 2.54 to 2.65 mW at tt (2.28 to 2.34 and 3.03 to 3.19 mW at ss_cold and ff_hot). The phase between the paths at f0 moved from minus 10.2 to minus 8.5 degrees at tt. The smaller side of the lock range kept 14.38 MHz at tt and 13.98 MHz at ss_cold and rose from 13.59 to 13.98 MHz at ff_hot, while the upper edge fell from 20.23 to 18.67 MHz at tt. The limiter's input capacitors and their wiring load the preamplifier, whose gain fell by 0.8 dB at tt and to 31.3 dB at ff_low_hot (Design failures, Preamplifier gain at the crossing with the drawn core), and the signal at the injection pair fell from 166.0 to 141.3 mV at tt, with 49.0 mV at the limiter's input where there were 53.4 mV and 94 fF of wiring on each limiter output where 20 fF were estimated. The replica loop's compensation now holds a series resistor against the replica node's wiring (Design failures, Replica loop margin on the extracted core).

The datasheet is doc/datasheet.rst. `signoff/pending`, which CI prints, lists what is still open. `make crossings` on the circuit of commit c708ad5, with both drawn cells extracted, met every row of the specification at all eight crossings of sweeps/crossings.toml, as recorded in Crossings of the operating ranges: 0 errors at 2 mV with ripple (least decision margin 69.9 mV, at ss, 1.62 V, 85 C), the preamplifier's gain at least 31.3 dB (ff, 1.62 V, 85 C, low passives), pm_cmfb2 at least 67.0 deg (ff, 1.98 V, 0 C), pm_replica at least 78.6 deg (ss, 1.98 V, 0 C), the tail headroom at least 65.8 mV (ss, 1.62 V, 0 C, low passives), the comparator kick at most 30.5 mV (ff, 1.98 V, 0 C), the lock range at least 13.2 MHz and the ring running after 1725 ns at the latest. The model's rows missed at some crossings: model_angle_60 by 15.0 deg and model_lower_edge by 15.9% at ff, 1.98 V, 85 C with high passives, and model_angle_40 by 4.1 to 18.0 deg (Design failures, Model agreement at the crossings with the drawn core). The sweep records Mismatch samples at 2 mV with ripple and Ripple phase against the bit clock are from earlier commits, with the core schematic, and say so: `make mismatch` was not rerun on the drawn core, and the five mismatch samples of CI are the only ones on it.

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

The first command draws the preamplifier and the core and runs the receiver at 1 mV and tt (trim, source calibration and the 35-bit frame in one transient). The second runs the measurement code's tests. On a clean clone of commit 21936f2 with an empty HOME and nothing else running, the first took 13 min 37 s and the second 10 s. `make bench BENCH=lock CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs every row at every corner.

The project needs ngspice with its shared library and its d_cosim bridge to Icarus (ivlng), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, this machine's sign-off command. `signoff run signoff/fumir.toml` simulates every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/preamp.toml` and `signoff run signoff/core.toml` check the drawn preamplifier and the drawn core (DRC in KLayout and Magic, LVS in Netgen, C-only extraction, the LEF, and a row on the block alone: the preamplifier's gain, and the phase between the core's two paths at its trimmed free-running frequency), `signoff run signoff/gain_crossing.toml` runs the preamplifier's gain at the crossing where it is least, and `signoff run signoff/startup_crossing.toml` runs the start-up bench at the crossing where the ring once failed to start (ss, 1.62 V, 0 C, low passives). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Each configuration plants its faults in a copy of the project and must see the row or check named below fail. Each fault aims at a short bench, because signoff reruns the row at every corner.

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| tests/faults/cmfb_gain_slip.patch | the common-mode amplifier's degeneration resistor drawn ten times wide | signoff/fumir.toml | row pm_cmfb2 (loops, an AC deck) |
| tests/faults/inj_tail_half.patch | the injection pair's tail drawn and netlisted at half its width, with a `make layout` step | signoff/fumir.toml | row injection_strength (injection bench) |
| tests/faults/sar_compare_slip.patch | the successive approximation keeping a bit on the wrong comparison | signoff/fumir.toml | row logic_bench (trim_logic) |
| tests/faults/pair_gate_slip.patch | both devices of each preamplifier input pair drawn on one gate net, with a `make layout` step | signoff/preamp.toml | check lvs |
| tests/faults/copy_coupling_slip.patch | the copy path's first coupling capacitors drawn 20 um square instead of 22 um, with a `make layout` step | signoff/core.toml | check lvs |

| Target | What it runs |
|---|---|
| `make layout` | draws the preamplifier and the core from layout/preamp.tcl and layout/core.tcl into build/layout, GDS and LEF |
| `make layout-png` | redraws doc/preamp_layout.png and doc/core_layout.png with KLayout |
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

Both drawn cells come from Magic Tcl scripts on the kit's device generators, layout/preamp.tcl and layout/core.tcl, with the row, track and trunk helpers that they share in layout/draw.tcl. Devices stand in rows, each row inside its guard ring, with an m2 track a net below and above it, m3 trunks carry the nets between rows, and the MIM capacitors stand in two mirrored columns at the sides, joined by m4. Magic writes a LEF of each cell (build/layout/preamp.lef and core.lef), which signoff checks.

| Cell | Size | Area | Devices | Wiring in its extraction |
|---|---|---|---|---|
| preamp | 141.9 by 389.7 um | 0.055 mm2 | 192 | 2.00 pF |
| core | 243.7 by 931.6 um | 0.227 mm2 | 373 | 9.66 pF |

In the preamplifier both input pairs are common-centroid with dummies at the ends, the two halves are mirror images, and every differential pair of nets runs side by side between vss shields. Each common-mode amplifier's split resistor is drawn in its own row between the amplifier's tails and pair, and the second amplifier is stacked the other way up, so that its output diode sits next to the loads it drives.

In the core each device is one finger, as in the schematic, because a finger falls in another width bin of the kit's models. The rows of differential cells are mirror images about the cell's axis, the p side of each cell left and the n side right, and the p net of each pair has one trunk left of the axis and the n net one right of it, each between vss shields, so the ring's crossover is balanced. Stage 1 and the copy cell stand side by side in the same orientation in the pair and load rows, with the same node capacitor cell, and carry 173.8 and 172.0 fF of wiring; their injection pairs are interdigitated in one row with the dummy pairs of the other stages about them. The tap buffers of both paths are the same rows. The delay-cell tails stand in one row about the vbn diode, with the injection and dummy half tails in the next, and the trim DAC's units in five common-centroid rows below them. Each row carries a tap stripe under its devices, and every capacitor stands as near its nets as the column allows. The copy node couples to no digital net. Design review, DR27 to DR31, lists where the drawn core departs from the architecture's matching list.

The extracted netlists replace the schematics in every bench, and the command benches print `preamp_extracted = 1` and `core_extracted = 1` and fail on any other netlist. A bench that reaches inside the core (the lock bench's and the model's block runs, the tail headroom, the replica loop, the trim DAC and the power by block) takes a copy of the extracted core with the nets that it needs brought out as ports, or with chosen device terminals moved onto nets of its own, picked by the nets on their terminals (fumir/inner.py). The loops bench breaks the preamplifier's common-mode loops with Tian probes, which an extracted subcircuit can't take, so that part stays a deck of the preamplifier's leaf cells with the extraction's net capacitances as its wire estimates.

![preamplifier layout](doc/preamp_layout.png) ![core layout](doc/core_layout.png)

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one block a file, hand-written SPICE on the kit's devices; cells.toml, the cell library that the configurations include |
| model/ | the Verilog-A model for OpenVAF: preamplifier, limiter with injection pair, ring and copy node |
| rtl/ | the trim search in SystemVerilog and its SDC |
| flow/ | the trim search's configuration of the stock OpenROAD flow on sky130hd |
| layout/ | the Magic scripts of the preamplifier and the core, their shared drawing helpers, and the KLayout script that draws their pictures |
| benches/ | plain ngspice decks (preamp_ac, preamp_psrr, copy_offset) and the circuit files of the loops and trim_dac command benches; the trim search's Icarus testbenches and d_cosim wrapper; startup.toml, the start-up bench that two configurations include |
| fumir/ | the command benches (rx, lock, injection, headroom, loops, trim_dac, power, startup, model_ber, core_phase, trim_logic, trim_reset, trim_flow) with source generation, trim search, period timing, scoring, the model's parameter extraction, the extracted-netlist check, the copies of the extracted core that reach its inner nets, the sweep records and the datasheet's curves |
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
| ring_clk | input | the receiver's ring_clk |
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

Measured in the same CI run, which took 48 min 46 s on eight cores with nothing else running, against 29 min 6 s for the CI run of commit a1e746c with the core schematic. The rows of signoff/fumir.toml took 37 min 57 s and its three planted faults 6 min 45 s; the core's configuration took about 2 minutes, and the other configurations and the setup the rest. The receiver runs set the time: eleven of them share eight cores, so three run after the first eight. The seconds below are the benches' own wall-clock figures for single-threaded runs with about eight sharing the machine.

| Bench | Circuit | Simulated us a run | CPU seconds a run | Runs in CI |
|---|---|---|---|---|
| rx_1mv, rx_2mv_ripple | whole receiver | 9.0 (0.4 start-up, 1.5 trim, 0.1 to the frame, 7.0 frame) | 841 to 1139 for the transient, 93 to 126 a us (600 to 697 and 67 to 78 a us with the core schematic) | 11 |
| lock | preamplifier and core, then the model's block runs and searches | 23.8 | 943 to 981 transistor search (504 to 519), 151 to 154 block runs (104 to 109), 33 model | 3 |
| injection | preamplifier and core, then the model's block runs | 2.9, then the block runs | 88 to 99 transistors (40 to 46), 145 to 205 block runs (74 to 82) | 3, and 3 for a fault |
| core_phase | the core alone, trim and one tone | 2.7 | 34 | 3 (signoff/core.toml) |
| model_ber | .noise, trim and block runs, then the model over 2001 us | 2001 on the model | 394 (173 for the record) | 1 |
| trim_logic | Icarus over 45 tables, then 11 d_cosim runs | | 65 | 1, and 1 for a fault |
| trim_flow | stock OpenROAD flow, then two timing sessions | | 288 | 1 |

The extracted core holds 373 devices and 2494 capacitors, against 331 devices and no wiring in the schematic core. Its first drawing, with every large device split into fingers, held 541 devices, and the receiver transient took 820 s at ss_cold with three runs sharing the machine (build/chk/rx on that layout); one-finger devices, which the schematic's sizes call for in any case (Design failures, First drawn core too slow to trim), brought it to 535 to 548 s in the same conditions. In a scratch free-run deck of the core at tt the extraction cost 53 s a simulated us against 36 s for the schematic core; grounding every coupling capacitor took it to 47 s. The rest was not split further; the extraction also holds the 52 shorted dummy devices at the rows' ends. The 30-minute aim is not met and stands in `signoff/pending`.

On the host of the CI runs of 2026-12-25, the same benches take about twice as long. In the CI run of commit 393847e, which took 97 min 53 s on eight cores with nothing else running, the rows of signoff/fumir.toml took 71 min 33 s and its planted faults 17 min; the receiver transients took 1720 to 2001 s, 191 to 222 s a simulated us, the lock bench's transistor search 1749 to 1837 s, the injection bench 492 to 545 s, core_phase 87 to 90 s, model_ber 813 s and trim_flow 523 s. Two earlier clean-clone CI runs on that host, of commit 7ca3377, ended red after 5365 and 5032 s because every receiver and lock run was cut off at its 30-minute time-out. signoff/fumir.toml now sets `patience = 2`, which doubles every bench's time-out (60 minutes for the receiver and lock runs, 20 for the injection bench); no row's limit changed. The aims of 20 minutes a run and 30 minutes a CI run stand, missed, in `signoff/pending`.
