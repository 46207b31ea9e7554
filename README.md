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

RESULTS_TABLE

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

CPU_TABLE
