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

Every figure below comes from one `signoff run signoff/leanlock.toml` in a clean clone with an
empty HOME (the run `.ci/run` makes), on schematics (transistors with estimated wire loads;
nothing is drawn yet). The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high passives) and ff
(1.89 V, -40 C, low passives).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_bottom | at most 3.12 GHz | 2.937 | 2.792 | 3.071 | vco bench, schematic |
| band_top | at least 3.28 GHz | 3.467 | 3.323 | 3.612 | vco bench, schematic |
| band_overlap | at least 0 MHz | 115.8 | 100.7 | 139.5 | vco bench, schematic |
| quadrature | at most 3 degrees | 2.12 | 2.60 | 1.70 | divider bench, worst of 10 mismatch samples, schematic |
| lock_typical (tt), lock_corners | at most 10 degrees | 7.91 | 21.6 (missed) | 81.8 (missed) | loop bench, transistor run (whole deck, ten cycles started in lock), schematic |
| power | at most 36 mW | 15.5 | | | loop bench, transistor run, schematic; the logic's own power is not included |
| aux_power_stretch | at most 1.5 mW (stretch) | 0.449 | | | loop bench, transistor run: DLL and aux supply, schematic |
| logic_reset | 0 | 0 | | | logic bench, RTL in Icarus |
| acquisition, false_locks, phase_margin, bandwidth, jitter, model_agreement | | not built | | | the phase-domain model is not built yet |
| reference_spur | at most -40 dBc | not built | | | the detector bench does not print it yet |
| logic_bench, flow_setup, flow_hold, flow_violations | | not built | | | |

The whole run took 3,258 s for the sign-off benches, about 54 minutes in all with set-up and
pytest on 8 cores, over the 40 minutes the plan aims at; the loop bench alone takes about 50
minutes of one core at each corner. lock_corners misses at ss and ff because the transistor run
starts off lock there (see doc/attempts/lock_corners-1.md); it stands in the pending list.

Further figures of the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| least fine range of a band, MHz | 136 | 122 | 159 | vco bench, schematic |
| band gain, fitted over 0.35 to 1.45 V, MHz/V | 124 to 161 | 111 to 147 | 145 to 185 | vco bench, schematic |
| sampler buffer amplitude, mV differential peak | 300 to 307 | 271 to 280 | 317 to 323 | vco bench, schematic |
| oscillator power, mW | 7.24 | 6.12 | 8.65 | vco bench, highest of 48 runs, schematic |
| divider power, mW | 12.2 | 11.0 | 14.9 | divider bench, sample 1, schematic |
| Gm, uS (negative: a positive held voltage lowers vctrl) | -25.6 | -22.2 | -29.5 | detector bench, schematic |
| sampler gain, V/rad | 0.233 | 0.213 | 0.246 | detector bench, schematic |
| acquisition gear Gm ratio | 3.78 | 3.77 | 3.83 | detector bench, schematic |
| vctrl step at sweep stop, mV (design review R4, under 15) | 6.5 | 6.6 | 6.3 | detector bench, schematic |
| code and vctrl for 3.2 GHz | 6, 0.915 V | 12, 0.818 V | 0, 0.860 V | loop bench, oscillator run, schematic |
| start error, degrees | 47 | 41 | 59 | loop bench, settling run |
| lock declared, us | 0.99 | 0.99 | 0.99 | loop bench, settling run |
| aux reads, decoded harmonic | 16, 0 | 16, 0 | 16, 0 | loop bench, settling run (DLL and aux as the Verilog stand-in) |
| loop bench CPU time, s | 3044 | 2945 | 3123 | loop bench, all runs of the corner on one core |


## How the loop is simulated

The whole transistor loop flattens to about 9,200 equations and runs at about 38 ms a time point
at the typical corner, so settling, declaring lock and reading sixteen taps on it (about 260
reference cycles at 50 points an oscillator period) would take about five hours a corner. The
loop bench therefore uses the specification's two-run form at every corner, and every figure it
prints names its run:

1. An oscillator run on transistors finds the bank code whose middle control voltage is nearest
   3.2 GHz and bisects vctrl for 3.2 GHz (the bias cell feeds the oscillator, since an ideal
   20 uA moves it by about 4 MHz). A reference buffer run measures the reference-to-hold delay.
2. The settling run keeps refbuf, sspd, lpf and bias on transistors and the control logic in
   Icarus through d_cosim. The oscillator is a phase integrator fitted to the oscillator run at
   that corner (frequency, local gain and control voltage), the divider is its input load, and
   the DLL and aux block are a Verilog stand-in that follows their protocol (sixteen taps 625 ps
   apart, the tap select ring with its step and arm synchronisers, the +-150 mV window). The
   logic writes warm_start with the found code and the run starts 60 degrees or more off lock.
   It runs 260 reference cycles: DLL wait, pull-in in the acquisition gear, lock after 64 zero
   codes, the read of taps 15 down to 0, the decode and cal_done.
3. The transistor run is the whole transistor deck, every block on transistors, started at the
   settled vctrl, a DLL control bisected for one reference period, and the logic's lock-state
   levels held by the bench (the logic itself would restart its DLL wait). A four-cycle probe
   first measures how far the samples fall from the held crossing and moves the reference edge
   to leave 5 degrees of error, then twelve cycles run. The bench checks that each of the last
   ten cycles holds 32 oscillator periods and that vctrl moves the way the settling run's loop
   corrected, and reports the peak-to-peak phase of every output crossing against the 3.2 GHz
   grid of the reference over those ten cycles.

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
