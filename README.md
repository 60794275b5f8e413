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
 ref ─► refbuf ──trk──► sspd (T&H, dummy T&H, Gm pump) ──► lpf ──vctrl──► vco ◄── coil (pi, Q 10)
          │  └─pump_en◄── taps 2,4,12    │ hold_p/n          ▲      │ band[3:0]
          └──► dll (16 taps) ──► aux (mux, sampler, window comparator) ◄── vbuf (300 mV)
                                        │ hi, lo                      └──► divider ──► ck_t ck_c dqs_0..270
                                        ▼
                     leanlock_ctrl (SystemVerilog, 100 MHz) ──► band, step, arm, mode, ring_rst,
                                                                 sweep, preset, gear, pol, dll_start
 bias ──► every block
```

The main track window ends on the reference edge through a copy of the aux tap path (the aux
multiplexer's tri-state inverter, its bus and the sampler clock gate), and an antiphase dummy
track-and-hold keeps the oscillator buffer's load the same at every tap. Ending the window on
tap 0 instead, as the aux tap-0 sample does, aligned the two samplers within 16 ps at tt and ff,
but the short whole-deck lock run cannot start the DLL settled, so that change waits for a DLL
pre-run in the loop bench (`doc/attempts/sampling_skew-2.md`).

## Results

Every figure is from the schematic (transistors with estimated wire loads; nothing is drawn yet)
or from the model fitted to schematic block runs, as the last column says. Most come from one
clean-clone run of `.ci/run` with an empty HOME on 20 December (the "CI run"). The loop bench's
transistor run was lengthened from twelve to eighteen cycles after that run, and the model
bench's pump sweep made coarser so that it finishes at ff; their figures come from
`signoff sim signoff/leanlock.toml loop` and `... model` at each corner on the same blocks, runs
that the landing CI repeats. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high passives)
and ff (1.89 V, -40 C, low passives).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_bottom | at most 3.12 GHz | 2.937 | 2.792 | 3.071 | vco bench, CI run |
| band_top | at least 3.28 GHz | 3.467 | 3.323 | 3.612 | vco bench, CI run |
| band_overlap | at least 0 MHz | 115.8 | 100.7 | 139.5 | vco bench, CI run |
| quadrature | at most 3 degrees | 2.11 | 1.92 | 1.77 | divider bench, worst of 10 mismatch samples, CI run |
| quadrature_crossings (own row) | at most 3 degrees | | 2.92 at -40 C, 1.92 at 125 C | 2.23 at -40 C, 2.10 at 125 C | divider bench at 1.71 V, 10 samples, CI run |
| reference_spur | at most -40 dBc | -105.4 | -97.8 | -105.4 | detector bench, oscillator gain from the same run, CI run |
| power | at most 36 mW at tt | 17.60 | | | loop bench, transistor run |
| aux_power_stretch | at most 1.5 mW (stretch) | 0.475 | | | loop bench, transistor run |
| lock_typical | at most 10 degrees | 1.79 | | | loop bench, eighteen-cycle transistor run |
| lock_corners | at most 10 degrees | 1.79 | 11.7 (missed) | 19.3 (missed) | loop bench, eighteen-cycle transistor run |
| loop_start (own row) | at most 5 degrees | 1.86 | 1.65 | 1.28 | loop bench, transistor run |
| loop_held (own row) | at most 150 mV | 69.0 | 38.6 | 141.2 | loop bench, eighteen-cycle transistor run |
| settle_start (own row) | at most 150 mV | 54.6 | 49.8 | 95.6 | settle bench, CI run |
| settle_phase (own row) | at most 2 degrees | 3.06 (missed) | 2.11 (missed) | 4.24 (missed) | settle bench, CI run |
| settle_lock (own row) | cycle 1 to 30 | 22 | 22 | 22 | settle bench, CI run |
| bandwidth | 1 to 4 MHz, every band | 4.67 (missed) | 0.84 (missed) | 5.37 (missed) | model bench, worst band |
| phase_margin | at least 50 degrees | 56.1 | 54.8 | 57.5 | model bench, worst band |
| jitter | at most 1.5 ps (stretch 1.2) | 0.66 | 0.66 | 0.48 | model bench, an estimate from .noise and the impulse sensitivity |
| acquisition | at most 20 us | 27.5 (missed) | 14.3 | 16.6 | model bench, RTL around the plant |
| false_locks | 0 | 0 | 0 | 0 | model bench, RTL around the plant, 16 codes x 32 phases |
| model_agreement | at most 20 % | not built | | | |
| logic_bench | 0 | 0 | | | logic bench, RTL around the plant, CI run |
| logic_reset | 0 | 0 | | | logic bench, reset test in Icarus, CI run |
| dll_tap_error (own row) | at most 12 ps | no lock (missed) | no lock (missed) | 8.1 | dll bench, CI run |
| dll_lock (own row) | at most 96 cycles | no lock (missed) | no lock (missed) | 73 | dll bench, CI run |
| aux_wrong_codes (own row) | 0 | 29 (missed) | 32 (missed) | no figure (missed) | aux bench, CI run |
| sampling_skew (own row) | -26 to 26 ps | -563 (missed) | -635 (missed) | no figure (missed) | skew bench, CI run |
| tap_instant (own row) | at most 12 ps | 20.9 (missed) | 22.2 (missed) | no figure (missed) | skew bench, CI run |
| duty_hold (own row) | at least 0 ns | 2.49 | 2.68 | 2.36 | refbuf bench with a 45 % duty reference, CI run |
| flow_setup, flow_hold, flow_violations | | not built | | | |

Every missed row stands in `signoff/pending` with its reason, and its attempts are in
`doc/attempts/`. The CI run caught the bank fault (band_bottom at ff) and the logic fault (the
3.15 GHz cases). The filter fault was added after it; its patched model run at tt gives a phase
margin of 16 degrees against the clean run's 56.

Further figures:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| oscillator gain spread at 3.2 GHz over the bands that reach it | 4.23 | 3.48 | 1.24 | vco bench, CI run |
| held amplitude at the aux comparator, 2.8 to 3.6 GHz, mV | 265 to 307 | | | aux bench, tt run outside CI |
| aux comparator thresholds, held mV | +-223 | | | aux bench, tt run outside CI |
| main held voltage at the loop's equilibrium, mV | -66 | | | loop bench, eighteen-cycle run |

## How the loop is simulated

The whole transistor loop flattens to about 9,200 equations and costs 38 to 43 ms a time point
at tt, so settling, declaring lock and reading sixteen taps on it would take hours a corner. The
specification's two-run form is used at every corner, as two benches that share the cores:

1. The `loop` bench runs the whole deck on transistors. An oscillator run finds the bank code
   and vctrl for 3.2 GHz, a DLL line run finds the DLL control for one reference period, and two
   probe runs place the start from the waveforms themselves (the held voltage against the
   tracked phase of the sampler), with the vctrl kick of the tank's start taken off. Then
   eighteen reference cycles run with the logic's lock-state levels held by the bench; the loop
   moves from the held zero to its own equilibrium (where the pump nets zero charge, about
   15 degrees away at tt) within about eight cycles, and the last ten are measured. The bench prints
   the start error, every cycle's held voltage, the cycle count, the sign of the vctrl change,
   `lock_wander_deg` (peak-to-peak phase of every output crossing against the 3.2 GHz grid of
   the reference over the last ten cycles) and the power.
2. The `settle` bench keeps refbuf, sspd, lpf, bias, the DLL and aux on transistors and the logic
   in Icarus through d_cosim; only the oscillator (a phase integrator fitted to that corner's
   oscillator run) and the divider (its input load) are behavioural. It starts about 30 degrees
   off lock inside the comparator's zero window, with the DLL at its settled control and
   lock_threshold written to 16 through the register port, and runs 38 cycles. The logic's
   DLL wait is cut to 3 cycles in the bench's own compile of the RTL (`iverilog -P`), because
   the DLL starts settled; the product keeps its 128 cycles.

`.options bypass=1` is not used: it made the varactors draw a false 2.5 to 8 uA out of vctrl.

## How calibration is proven

The calibration path is proven in parts that together cover it:

| Part | Bench | What it shows |
|---|---|---|
| aux block on transistors | `aux` | reads of all sixteen taps at 3.1, 3.2 and 3.3 GHz with the logic clock phase swept, each read's expected code worked from the same run's measured hold instant, gain and thresholds; held amplitude at 2.8 to 3.6 GHz |
| DLL with its real tap loads | `dll` | lock time from dll_start, every tap's error, tap-0 delay, power |
| sampling skew | `skew` | main-to-tap-0 skew with each track path's phase at 3.2 GHz, and every tap's sampling instant, both samplers on one buffer |
| calibration around the model | `model` | the RTL in cocotb around the per-cycle plant fitted to that corner's block runs, from all sixteen start codes and 32 start phases each |
| logic around the plant | `logic` | twelve self-checking cases around the plant with typical figures, and the reset test |

## Using it

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make loop [CORNER=tt]` | the `loop` and `settle` benches at one corner (tt, ss or ff) |
| `make check` | the tests: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

| Other target | What it does |
|---|---|
| `make model CORNER=ff` | fits the model to that corner's block runs and prints bandwidth, phase margin, jitter and acquisition time; writes `doc/img/phase_noise_CORNER.png` |
| `make sim BENCH=vco CORNER=ss` | one bench at one corner |
| `make logic` | the logic bench |
| `make crossings` | the vco and divider benches at slow-cold, fast-hot at 1.71 V and passives against transistors (`crossings/crossings.toml`), outside CI |
| `make afc-table N=32 RANGE=0.05` | applies the sampler-count criterion and writes decoder tables for both edge polarities under `build/afc/` |
| `make rtl` | compiles the logic for ngspice's d_cosim |

## Sign-off

The project needs the machine's `signoff` command, which runs the benches at the typical, slow
and fast corners of process, supply and temperature and holds each figure to the
specification's limits (a copy of the locked limits is in `signoff/leanlock.limits.toml`). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, the list of rows, cells and faults not yet
met or built, each with its reason; `make check` prints it.

The longest bench is the loop bench at ff, 1,722 s of CPU on one core (eighteen-cycle run);
the settle bench takes 1,324 to 1,524 s, the aux bench 26 minutes, and the model bench 507 to
1,194 s. The clean-clone CI run took about 67 minutes on 8 cores (the spec check 3,735 s), with up
to three simulations of other runs sharing the cores; that is over the 45 minutes the project
aims at, and the landing run adds the filter fault's three model runs and six more loop cycles.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and the top level `leanlock` |
| `benches/` | ngspice decks and bench scripts (loop, settle, model, aux, skew, logic) |
| `rtl/` | `leanlock_ctrl`, the generated decoder table package and the d_cosim wrapper |
| `model/` | the phase-domain model, the per-cycle acquisition plant, the decoder table generator |
| `meas/` | measurement scripts used by the benches |
| `tests/` | pytest tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings that CI does not run |
| `doc/` | block interfaces, design review table, design failures, crossings, attempts at missed limits |

Tools used: ngspice 45 with d_cosim and Icarus Verilog 13, Python 3 with NumPy, SciPy,
matplotlib, pytest and cocotb (installed by `.ci/run` into `build/venv`), and `signoff`.
