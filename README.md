# Fumir

Fumir is a body-coupled BFSK receiver IP in SKY130 on the 1.8 V devices. It demodulates 5 Mb/s binary FSK, 0 at 40 MHz and 1 at 60 MHz, from a capacitive body channel, at 1.62 to 1.98 V and 0 to 85 C. The tone injection-locks a trimmed four-stage differential ring that runs free at 50 MHz. A copy cell reproduces the phase that the injected current alone would give the ring's first node, and the sign of the Adler angle between ring and copy is the bit: the ring lags at 60 MHz and leads at 40 MHz. Everything up to the phase detector is fully differential, so supply ripple reaches the decision only through mismatch.

```
         preamp                     limiter        ring, replica_bias, trim_dac
inp ──► stage 1 ─C─ stage 2 ──────► 2 cells ──┬──► inj_pair → stage 1 … 4 ──► 2 buffers ──► d2s ──┬──► ring_clk
inn ──► cmfb_amp 1  cmfb_amp 2      (inj_en)  │                                                    │ fb
        cm_ref                                └──► copy_cell → 2 buffers ──────────────────► d2s ──┤ ref
                                                                                                    ▼
                                          clk ──► comparator ◄── fp, fn ── det_filter ◄── UP, DN ── pfd
                                                      │
                                                     data
```

## Results

Each figure is from the schematic (no block is drawn yet) in the run named, on 2026-12-22 at the corner named. tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C, ff_hot is ff at 1.98 V and 85 C.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| errors at 1 mV peak, 31-bit PRBS5 | at most 0 | 0 | 0 (stretch) | 0 (stretch) | met at tt |
| errors at 2 mV peak with 50 mV ripple | at most 0 | 0 | 0 | 0 | met on the schematic; the extracted preamplifier is not drawn yet |
| errors at 2 mV with ripple, worst of 5 mismatch samples at tt | at most 0 | 16 (sample 2) | | | not met, listed in pending |
| preamplifier gain at 60 MHz | at least 30 dB | 37.0 dB | 38.2 dB | 34.6 dB | met on the schematic |
| supply rejection at 50 MHz, worst of 5 mismatch samples at tt | at least 35 dB | 37.6 dB | | | met on the schematic |
| phase margin, first common-mode loop | at least 55 deg | 108.6 | 113.9 | 109.2 | met |
| phase margin, second common-mode loop | at least 55 deg | 65.0 | 73.4 | 59.4 | met |
| phase margin, replica loop, worse of codes 0 and 31 | at least 55 deg | 82.9 | 60.3 | 88.7 | met |
| loops settled after the supply ramp | at most 2000 ns | 1371 | 1417 | 1372 | met |
| ring running after the supply ramp | at most 2000 ns | 1119 | 1422 | 832 | met |
| one-sided lock range at 2 mV, smaller side | at least 10 MHz | 14.4 | 19.1 | 14.4 | met |
| power | at most 3.6 mW | 2.49 mW | 2.07 mW | 3.20 mW | met at tt |

Other figures from the same run at tt: decision margin 141 mV at 1 mV and 131 mV at 2 mV with ripple (the worst mid-bit filter difference over the record, 82 mV at ss_cold), trim code 12 at 49.71 MHz, one-sided lock range 14.4 MHz at 1 mV, Adler angles of 31 and minus 34 degrees at 60 and 40 MHz, and minus 4.5 degrees between the paths with injection at the trimmed free-running frequency.

The run was `signoff run signoff/fumir.toml` on the commit that added the replica loop's 9 pF capacitor. Its verdict was SIGNOFF FAIL, on rx_2mv_mismatch alone before that row was entered in `signoff/pending`. The model, the drawn preamplifier, the trim logic and the planted faults are not built, and their rows are open.

The whole list of what is not met or not built is `signoff/pending`, which CI prints.

## Ports

The subcircuit line is `.subckt fumir_rx vdd vss inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | electrodes, AC coupled, biased on chip |
| ibias | input | 10 uA reference current into a diode-connected NMOS |
| trim4 to trim0 | input | ring tail-current trim, CMOS levels, trim4 is the MSB, about 1 MHz a code at tt |
| inj_en | input | high to inject; held low during the trim search, so a tone already present does not pull the ring |
| clk | input | 5 MHz bit clock, rising at mid-bit |
| data | output | 1 for the 60 MHz tone, valid from clk rising plus the comparator delay to the next rising edge |
| ring_clk | output | buffered CMOS copy of the ring, for the trim search |

## Polarity

| Tone | Ring against copy | pfd | det_filter | data |
|---|---|---|---|---|
| 60 MHz | lags | UP pulses | fp above fn | 1 |
| 40 MHz | leads | DN pulses | fn above fp | 0 |

## Use

```
python3 -m pip install -r requirements.txt && make rx
make test
```

The first command runs the receiver at 1 mV and tt (trim, source calibration and the 35-bit frame in one transient). The second runs the measurement code's tests. `make bench BENCH=lock CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs every row at every corner.

The project needs ngspice with its shared library, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, this machine's sign-off command. `signoff run signoff/fumir.toml` simulates every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one block a file, hand-written SPICE on the kit's devices |
| benches/ | plain ngspice decks: preamp_ac, preamp_psrr, loops |
| fumir/ | the command benches (rx, lock, startup) with source generation, trim search, period timing and scoring |
| tests/ | pytest tests of the measurement code; test inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

## Trim

The benches trim as the on-chip search will: successive approximation from code 16, MSB first, then the nearer of c and c + 1. Each window lasts 0.5 us, the first 0.15 us is skipped, and ten ring periods are timed from interpolated crossings of ring_clk. Codes are applied with `alter` on the pin sources inside the one transient, so the mismatch sample is kept. The bench fails on a residual over 0.7 MHz or on a code pinned at 0 or 31.

## CPU

Measured in the same run, with eight benches sharing eight cores.

| Bench | Circuit | Simulated us a run | Seconds a simulated us | Runs in CI |
|---|---|---|---|---|
| rx_1mv, rx_2mv_ripple | whole receiver | 11.7 (1 start-up, 3.5 trim, 7.2 frame) | 21 at tt alone, 24 to 39 when eight share the cores | 11 |
| lock | preamplifier to both d2s | about 21 | 8 | 3 |
| startup | whole receiver | 3 | | 3 |
| loops, preamp_ac, preamp_psrr | AC decks | | | 3, 3, 3 plus 10 samples |

The whole `signoff run` took 9 min 4 s of wall time (57 min of CPU).
