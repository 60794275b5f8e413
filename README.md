# leanlock

leanlock is a 3.2 GHz sub-sampling PLL for the DDR4-3200 PHY on SKY130 at 1.8 V. An LC
oscillator with a four-bit switched MIM bank locks to a 100 MHz reference with no feedback
divider, at an effective ratio of 32. A differential track-and-hold samples the oscillator at
each reference edge, and a pulsed transconductor turns the held voltage into charge for a passive
filter. Frequency is found by a divider-less calibration: an auxiliary sampler steps backwards
through sixteen DLL phases of the reference, a window comparator turns each sample into high,
zero or low, and a look-up decoder maps the pattern to the harmonic offset, following Kurth et
al., "A Divider-less Automatic Frequency Calibration for Millimeter-Wave Sub-Sampling
Phase-Locked Loops" (IEEE MWSCAS 2021), Sections II and III. A CML divide-by-two gives the 1.6 GHz
CK pair and four quadrature phases.

```
 ref ─► refbuf ──trk──► sspd (T&H + Gm pump) ──► lpf ──vctrl──► vco ◄── coil (pi, Q 10)
          │  └─pump_en◄── taps 2,4,12   │ hold_p/n     ▲     │ band[3:0]
          └──► dll (16 taps) ──► aux (mux, sampler, window comparator) ◄── vbuf (300 mV)
                                        │ hi, lo                      └──► divider ──► ck_t ck_c dqs_0..270
                                        ▼
                     leanlock_ctrl (SystemVerilog, 100 MHz) ──► band, step, arm, mode, ring_rst,
                                                                 sweep, preset, gear, pol, dll_start
 bias ──► every block
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make loop [CORNER=tt]` | the loop at one corner (tt, ss or ff) |
| `make check` | the tests: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

Other targets: `make sim BENCH=vco CORNER=ss` runs one bench at one corner, `make afc-table
N=32 RANGE=0.05` applies the sampler-count criterion and writes decoder tables for both edge
polarities under `build/afc/` (the shipped package's first line holds its own command), and `make rtl`
compiles the logic for ngspice's d_cosim.

## Sign-off

The project needs the machine's `signoff` command, which runs the benches at the typical, slow
and fast corners of process, supply and temperature and holds each figure to the
specification's limits (a copy of the locked limits is in `signoff/leanlock.limits.toml`). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, the list of rows, cells and faults not yet
met or built, each with its reason; `make check` prints it.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and the top level `leanlock` |
| `benches/` | ngspice decks and the loop bench script |
| `rtl/` | `leanlock_ctrl`, the generated decoder table package and the d_cosim wrapper |
| `model/` | the decoder table generator |
| `meas/` | measurement scripts used by the benches |
| `tests/` | pytest tests, `tests/cases/` for inputs written here |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block interfaces, design review table, design failures, attempts at missed limits |

Tools used: ngspice 45 with d_cosim and Icarus Verilog 13, Python 3 with NumPy, SciPy,
matplotlib, pytest and cocotb (installed by `.ci/run` into `build/venv`), and `signoff`.
