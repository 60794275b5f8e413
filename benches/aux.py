#!/usr/bin/env python3
"""Aux block bench: sixteen tap reads at 3.1, 3.2 and 3.3 GHz on transistors, with the select timing swept."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.loop import kit_cells  # noqa: E402
from meas import raw, window  # noqa: E402
from meas.crossings import crossings  # noqa: E402

PERIOD = 10e-9
TAPS = 16
TAP_SPACING = PERIOD / TAPS
EDGE = 60e-12
START = 20e-9
AMPLITUDE = 0.3
COMMON_MODE = 0.9
SOURCE_RESISTANCE = 100
BIAS_CURRENT = 20e-6
CLOCK_TO_OUTPUT = 0.3e-9
MAX_STEP = 500e-12
# Near every hold that is read, a breakpoint every FINE_STEP; elsewhere the 3 GHz tracking is
# left coarse, since it is overwritten before the hold. ngspice cuts the first step after a
# breakpoint to a tenth and then doubles it, so 3 ps breakpoints give steps of at most 1.2 ps,
# 230 points a period at 3.6 GHz. The track time constant is under 40 ps, so 200 ps before the
# hold forgets the coarse part.
FINE_STEP = 3e-12
FINE_BEFORE = 200e-12
FINE_AFTER = 60e-12
BENCH_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1"]

# Probe run: ring reset and two holds at tap 15 with wide fine windows, for the tap, hold and
# evaluation delays that place the fine windows of the later runs.
PROBE_CYCLES = 2

# Characterisation run: ring reset, then held amplitude and lag at five frequencies. Each segment
# sits 25 MHz above its harmonic, so tap 15 samples four phases 90 degrees apart.
RESET_CYCLES = 2
AMPLITUDE_FREQUENCIES = (2.825e9, 3.125e9, 3.225e9, 3.325e9, 3.625e9)
AMPLITUDE_CYCLES = 4
LOGIC_PHASE = 5e-9
STAIRCASE = np.arange(-60e-3, 61e-3, 12e-3)
# the ladder sets 150 mV at 1.8 V and follows the supply
THRESHOLD_AT_1V8 = 0.15

# Read run: four logic cycles a tap (step, arm for two cycles, capture), the logic clock moving one
# tap spacing a read and a third of one between frequencies, so 48 reads see 48 phases. The
# threshold staircase follows on tap 0, where the hold times are known from the characterisation
# and its holds get fine steps like the reads; with coarse steps there the held levels came out
# about 15 % high.
CYCLES_PER_TAP = 4
READS = (("32", 3.2e9, 0.0, 0.0),
         ("31", 3.1e9, math.radians(11.25), TAP_SPACING / 3),
         ("33", 3.3e9, math.radians(11.25), 2 * TAP_SPACING / 3))
FIRST_READ_PHASE = 0.3e-9

# Codes within this of a threshold may read either way; sampling instants that stray this far
# from the common tap-to-sample delay belong to another tap.
GUARD = 10e-3
TAP_TOLERANCE = 20e-12
HELD_BEFORE = 150e-12
# An arm edge this close to an evaluation clock edge may be caught on either side of it.
ARM_MARGIN = 1e-9


class BenchError(RuntimeError):
    pass


# Stimulus

def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def taps(vdd, active, cycles):
    """Taps k x 625 ps after each reference edge, PWL sources through kit inverters.

    active(n) gives the taps that run in reference cycle n; the others stay low then."""
    text = ""
    for k in range(TAPS):
        # the source is the inverse of the tap
        shape = [(0.0, vdd)]
        for n in range(cycles):
            if k in active(n):
                rise = START + n * PERIOD + k * TAP_SPACING
                shape += [(rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0),
                          (rise + PERIOD / 2 - EDGE / 2, 0.0), (rise + PERIOD / 2 + EDGE / 2, vdd)]
        lines = ["+ " + pwl(shape[i:i + 8]) for i in range(0, len(shape), 8)]
        text += f"vtap{k} tap{k}_source 0 pwl(\n" + "\n".join(lines) + ")\n"
        text += f"xtap{k} tap{k}_source 0 0 vdd vdd tap{k} sky130_fd_sc_hd__inv_2\n"
    return text


def oscillator(segments):
    """Buffer sides as a sine in segments of (start, frequency, phase at start, amplitude).

    The expressions depend on time alone; a source that reads a node costs half as many
    Newton iterations again."""
    pieces = [f"{amplitude / 2:.6g}*sin({2 * math.pi * frequency:.10g}*(time-{start:.10g})+{phase:.10g})"
              for start, frequency, phase, amplitude in segments]
    expression = pieces[-1]
    for k in range(len(segments) - 2, -1, -1):
        expression = f"(time < {segments[k + 1][0]:.10g}) ? ({pieces[k]}) : ({expression})"
    return (f"bbuf_p wave_p 0 v={{{COMMON_MODE}+({expression})}}\n"
            f"bbuf_n wave_n 0 v={{{COMMON_MODE}-({expression})}}\n")


def fine(windows):
    """A dummy PWL source whose corners force time points inside the windows."""
    merged = []
    for begin, end in sorted(windows):
        if merged and begin <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([begin, end])
    times = np.concatenate([np.arange(begin, end, FINE_STEP) for begin, end in merged]) if merged else np.array([0.0])
    points = [(0.0, 0.0)] + [(t, 1e-6 * (k % 2)) for k, t in enumerate(times) if t > 0]
    lines = []
    for k in range(0, len(points), 8):
        lines.append("+ " + pwl(points[k:k + 8]))
    return "vfine fine 0 pwl(\n" + "\n".join(lines) + ")\nrfine fine 0 1meg\n"


def logic(edges, pins, vdd):
    """Logic clock, control pins that change CLOCK_TO_OUTPUT after its edges, and the capture flops.

    pins maps a pin to one level for each edge; each pin is a PWL source through a kit inverter.
    """
    shape = [(0, vdd)]
    for t in edges:
        shape += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0), (t + PERIOD / 2 - EDGE / 2, 0), (t + PERIOD / 2 + EDGE / 2, vdd)]
    text = f"vclock clock_source 0 pwl({pwl(shape)})\n"
    text += "xclock clock_source 0 0 vdd vdd clock sky130_fd_sc_hd__inv_2\n"
    for pin, levels in pins.items():
        shape = [(0.0, (1 - levels[0]) * vdd)]
        for n in range(1, len(levels)):
            if levels[n] != levels[n - 1]:
                t = edges[n] + CLOCK_TO_OUTPUT
                shape += [(t - EDGE / 2, (1 - levels[n - 1]) * vdd), (t + EDGE / 2, (1 - levels[n]) * vdd)]
        text += f"v{pin} {pin}_source 0 pwl({pwl(shape)})\n"
        text += f"x{pin} {pin}_source 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2\n"
    text += "xread_hi clock hi 0 0 vdd vdd hi_read sky130_fd_sc_hd__dfxtp_1\n"
    text += "xread_lo clock lo 0 0 vdd vdd lo_read sky130_fd_sc_hd__dfxtp_1\n"
    return text


def deck(title, vdd, files, segments, edges, pins, vectors, stop, windows, active, staircase=None):
    tap_names = " ".join(f"tap{k}" for k in range(TAPS))
    stair_p = pwl([(t, v / 2) for t, v in staircase]) if staircase else "0 0"
    stair_n = pwl([(t, -v / 2) for t, v in staircase]) if staircase else "0 0"
    lines = [title,
             *[f".include {path}" for path in files],
             f"vdd vdd 0 {vdd}",
             "vaux vdd vdd_aux 0",
             f"xdut vbuf_p vbuf_n hold_p hold_n {tap_names} step arm mode ring_rst hi lo ibias vdd_aux 0 aux",
             f"ibias vdd ibias {BIAS_CURRENT}",
             oscillator(segments) + f"vstair_p buf_p wave_p pwl({stair_p})\nvstair_n buf_n wave_n pwl({stair_n})",
             fine(windows),
             f"rbuf_p buf_p vbuf_p {SOURCE_RESISTANCE}",
             f"rbuf_n buf_n vbuf_n {SOURCE_RESISTANCE}",
             # main held voltage at zero through the detector's 150 fF
             f"vmain main 0 {COMMON_MODE}",
             "rhold_p main hold_p 10k", "rhold_n main hold_n 10k",
             "chold_p hold_p 0 150f", "chold_n hold_n 0 150f",
             taps(vdd, active, math.ceil((stop - START) / PERIOD) + 1) + logic(edges, pins, vdd),
             ".options method=trap klu bypass=1",
             f".save {' '.join(vectors)}",
             ".control",
             f"tran 10p {stop:.9g} 0 {MAX_STEP:.4g}",
             "write aux.raw",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, name, folder):
    """Run one deck in the run folder and return its vectors; any ngspice error stops the bench."""
    path = Path(folder) / f"aux_{name}.sp"
    log = path.with_suffix(".log")
    result = Path(folder) / "aux.raw"
    if result.exists():
        result.unlink()
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                        r"interrupted due to error|singular matrix", line)]
    if done.returncode != 0 or bad or not result.exists():
        raise BenchError(f"ngspice failed on {path.name}: {bad[:2] or done.returncode}; see {log}")
    vectors = raw.read(result)
    result.rename(path.with_suffix(".raw"))
    return vectors


def bench_files(folder, netlist):
    """The signoff header and netlist, and the kit cells that the bench adds and the netlist lacks."""
    text = netlist.read_text().lower()
    missing = [name for name in BENCH_CELLS if f".subckt {name} " not in text]
    files = [netlist]
    if missing:
        files.append(kit_cells(folder, missing))
    return files


# Waveform helpers

class Waves:
    def __init__(self, vectors, vdd):
        self.time = vectors["time"]
        self.vectors = vectors
        self.half = vdd / 2

    def wave(self, name):
        key = f"v({name})"
        if key not in self.vectors:
            raise BenchError(f"vector {key} missing from the run")
        return self.vectors[key]

    def edges(self, name, edge, start, stop, level=None):
        times = crossings(self.time, self.wave(name), self.half if level is None else level, edge)
        return times[(times > start) & (times < stop)]

    def last_edge(self, name, edge, before, span=PERIOD):
        times = self.edges(name, edge, before - span, before)
        if not len(times):
            raise BenchError(f"no {edge} edge of {name} in the {span * 1e9:.3g} ns before {before * 1e9:.4g} ns")
        return float(times[-1])

    def at(self, name, t):
        return float(np.interp(t, self.time, self.wave(name)))

    def held(self, t):
        return self.at("xdut.comp_p", t) - self.at("xdut.comp_n", t)


def segment_phase(segments, t):
    """Source phase at t, in radians, with its frequency."""
    for start, frequency, phase, _ in reversed(segments):
        if t >= start:
            return 2 * math.pi * frequency * (t - start) + phase, frequency
    raise BenchError(f"no source segment at {t}")


# Probe and characterisation runs

def tap15_events(waves, n):
    """Tap pin, hold and evaluation clock of tap 15 in reference cycle n."""
    tap = START + n * PERIOD + (TAPS - 1) * TAP_SPACING
    pin = waves.edges("tap15", "rising", tap - 0.2e-9, tap + 0.3e-9)
    opened = waves.edges("xdut.sampler_on", "falling", tap, tap + 1e-9)
    fired = waves.edges("xdut.eval_clock", "rising", tap, tap + 2e-9)
    if len(pin) != 1 or len(opened) != 1 or len(fired) != 1:
        raise BenchError(f"tap 15 hold of cycle {n}: {len(pin)} tap edges, {len(opened)} holds, "
                         f"{len(fired)} evaluation clocks")
    if not opened[0] < fired[0]:
        raise BenchError(f"tap 15 of cycle {n} is evaluated before its hold")
    return tap, float(pin[0]), float(opened[0]), float(fired[0])


def probe(vdd, files, folder):
    cycles = RESET_CYCLES + PROBE_CYCLES + 1
    edges = [START + n * PERIOD + LOGIC_PHASE for n in range(cycles)]
    pins = {"ring_rst": [1 if n < RESET_CYCLES else 0 for n in range(cycles)],
            "step": [0] * cycles, "arm": [0] * cycles, "mode": [1] * cycles}
    vectors = ["v(tap15)", "v(xdut.sampler_on)", "v(xdut.eval_clock)"]
    # the hold lies 0.2 to 0.7 ns after the tap pin over the corners
    windows = [(START + n * PERIOD + (TAPS - 1) * TAP_SPACING, START + n * PERIOD + (TAPS - 1) * TAP_SPACING + 0.9e-9)
               for n in range(RESET_CYCLES, RESET_CYCLES + PROBE_CYCLES)]
    text = deck("aux bench: tap 15 delays", vdd, files, [(0.0, 0.0, 0.0, 0.0)], edges, pins, vectors, edges[-1],
                windows, lambda n: (TAPS - 1,))
    waves = Waves(run(text, "probe", folder), vdd)
    events = [tap15_events(waves, n) for n in range(RESET_CYCLES, RESET_CYCLES + PROBE_CYCLES)]
    return {"pin_delay": float(np.median([pin - tap for tap, pin, _, _ in events])),
            "hold_delay": float(np.median([opened - pin for _, pin, opened, _ in events])),
            "evaluation_delay": float(np.median([fired - pin for _, pin, _, fired in events]))}


def characterise(vdd, files, folder, delays):
    amplitude_start = RESET_CYCLES
    amplitude_end = amplitude_start + AMPLITUDE_CYCLES * len(AMPLITUDE_FREQUENCIES)
    cycles = amplitude_end + 1
    edges = [START + n * PERIOD + LOGIC_PHASE for n in range(cycles)]

    segments = [(0.0, AMPLITUDE_FREQUENCIES[0], 0.0, AMPLITUDE)]
    for s, frequency in enumerate(AMPLITUDE_FREQUENCIES):
        segments.append((START + (amplitude_start + s * AMPLITUDE_CYCLES) * PERIOD, frequency, 0.0, AMPLITUDE))

    pins = {"ring_rst": [1 if n < RESET_CYCLES else 0 for n in range(cycles)],
            "step": [0] * cycles, "arm": [0] * cycles, "mode": [1] * cycles}
    vectors = ["v(tap15)", "v(xdut.sampler_on)", "v(xdut.eval_clock)", "v(xdut.comp_p)", "v(xdut.comp_n)"]
    stop = edges[-1]
    holds = [START + n * PERIOD + (TAPS - 1) * TAP_SPACING + delays["pin_delay"] + delays["hold_delay"]
             for n in range(amplitude_start, amplitude_end)]
    windows = [(hold - FINE_BEFORE, hold + FINE_AFTER) for hold in holds]
    # tap 15, which the ring selects after reset, runs alone
    text = deck("aux bench: sampler gain", vdd, files, segments, edges, pins, vectors, stop,
                windows, lambda n: (TAPS - 1,))
    waves = Waves(run(text, "characterise", folder), vdd)

    # held amplitude and lag at tap 15, four holds a frequency
    fits = {}
    delays = []
    evaluations_after, pin_delays, hold_delays = [], [], []
    for s, frequency in enumerate(AMPLITUDE_FREQUENCIES):
        phases, held, holds = [], [], []
        for n in range(amplitude_start + s * AMPLITUDE_CYCLES, amplitude_start + (s + 1) * AMPLITUDE_CYCLES):
            tap, pin, opened, fired = tap15_events(waves, n)
            begin, end = windows[n - amplitude_start]
            if not begin + FINE_BEFORE / 2 < opened < end:
                raise BenchError(f"tap 15 hold of cycle {n} lies outside the fine steps")
            phases.append(segment_phase(segments, opened)[0])
            held.append(waves.held(fired))
            holds.append((pin, opened))
            pin_delays.append(pin - tap)
            hold_delays.append(opened - pin)
            evaluations_after.append(fired - pin)
        amplitude, lag, offset, residual = window.sampler_fit(phases, held)
        lag_time = lag / (2 * math.pi * frequency)
        if not 0.3 * AMPLITUDE < amplitude < 1.1 * AMPLITUDE or not -100e-12 < lag_time < 200e-12:
            raise BenchError(f"sampler fit at {frequency / 1e9} GHz out of range: {amplitude * 1e3:.1f} mV, "
                             f"lag {lag_time * 1e12:.1f} ps")
        fits[frequency] = {"amplitude": amplitude, "lag": lag_time, "offset": offset, "residual": residual}
        delays += [opened - pin - lag_time for pin, opened in holds]

    # delays per cycle: a median of pin times taken in different cycles lands between two of them
    return {"fits": fits, "hold_delay": float(np.median(hold_delays)), "sample_delay": float(np.median(delays)),
            "pin_delay": float(np.median(pin_delays)),
            "evaluation_delay": float(np.median(evaluations_after))}


def evaluated_rises(armed, pin, evaluation_delay):
    """Rising edges of the selected tap whose holds the latches may evaluate after an arm edge.

    The synchroniser takes arm on the first evaluation clock after it and fires on the second,
    which belongs to the tap edge one period later. Where arm lands within ARM_MARGIN of an
    evaluation clock, the edges on both sides are returned."""
    first = pin + math.ceil((armed - pin - evaluation_delay) / PERIOD) * PERIOD
    while first + evaluation_delay <= armed:
        first += PERIOD
    rises = [first + PERIOD]
    if first + evaluation_delay - armed < ARM_MARGIN:
        rises.append(first + 2 * PERIOD)
    if armed - (first - PERIOD + evaluation_delay) < ARM_MARGIN:
        rises.insert(0, first)
    return rises


def interpolated(fits, frequency, key):
    points = sorted(fits)
    return float(np.interp(frequency, points, [fits[f][key] for f in points]))


# Read run

def read_taps(vdd, files, folder, measured):
    slots = TAPS * len(READS)
    first = RESET_CYCLES
    read_end = first + slots * CYCLES_PER_TAP
    stair_start = read_end + 1
    evaluations = 2 * len(STAIRCASE)
    cycles = stair_start + 2 * evaluations + 2
    # in the staircase arm lands half a period from the tap-0 evaluation clock
    stair_phase = (measured["pin_delay"] + measured["evaluation_delay"] + PERIOD / 2 - CLOCK_TO_OUTPUT) % PERIOD
    phases = []
    for n in range(cycles):
        slot = min(max(0, (n - first) // CYCLES_PER_TAP), slots - 1)
        shift = READS[slot // TAPS][3]
        phases.append(stair_phase if n >= stair_start else (FIRST_READ_PHASE + shift + slot * TAP_SPACING) % PERIOD)
    edges = [START + phases[0]]
    for n in range(1, cycles):
        edges.append(edges[-1] + PERIOD + (phases[n] - phases[n - 1]) % PERIOD)

    # each frequency starts 1 ns after the first edge of its reads, with tap 0 sampled at its set phase
    segments = []
    tap0 = measured["pin_delay"] + measured["sample_delay"]
    for index, (_, frequency, phase, _) in enumerate(READS):
        begin = 0.0 if index == 0 else edges[first + index * TAPS * CYCLES_PER_TAP] + 1e-9
        instant = START + tap0
        segments.append((begin, frequency, (phase - 2 * math.pi * frequency * (instant - begin)) % (2 * math.pi), AMPLITUDE))
    stair_time = edges[stair_start] - 1e-9
    segments.append((stair_time, 0.0, 0.0, 0.0))

    # staircase levels: hi latch first, then lo, one level for two cycles
    nominal = THRESHOLD_AT_1V8 * vdd / 1.8
    levels = list(nominal + STAIRCASE) + list(-nominal + STAIRCASE)
    staircase = [(0.0, 0.0), (stair_time - EDGE, 0.0)]
    for m, level in enumerate(levels):
        t = stair_time + 2 * m * PERIOD
        staircase += [(t, level), (t + 2 * PERIOD - EDGE, level)]

    step, arm = [0] * cycles, [0] * cycles
    for slot in range(slots):
        base = first + slot * CYCLES_PER_TAP
        if slot:
            for n in range(base, cycles):
                step[n] ^= 1
        arm[base + 1] = arm[base + 2] = 1
    for m in range(evaluations):
        arm[stair_start + 2 * m] = 1
    pins = {"ring_rst": [1 if n < RESET_CYCLES else 0 for n in range(cycles)],
            "step": step, "arm": arm, "mode": [1] * cycles}
    vectors = [f"v(tap{k})" for k in range(TAPS)] + [
        "v(xdut.sampler_on)", "v(xdut.latch_clock)", "v(xdut.ring_shift)", "v(xdut.comp_p)", "v(xdut.comp_n)",
        "v(xdut.comp_hi)", "v(xdut.comp_lo)", "v(hi)", "v(lo)", "v(hi_read)", "v(lo_read)", "v(step)", "v(arm)",
        "i(vaux)"]
    stop = edges[-1] + 2.5e-9
    # fine steps before the holds that can be evaluated
    windows = []
    for slot in range(slots):
        tap = TAPS - 1 - slot % TAPS
        armed = edges[first + slot * CYCLES_PER_TAP + 1] + CLOCK_TO_OUTPUT
        pin = START + tap * TAP_SPACING + measured["pin_delay"]
        for rise in evaluated_rises(armed, pin, measured["evaluation_delay"]):
            hold = rise + measured["hold_delay"]
            windows.append((hold - FINE_BEFORE, hold + FINE_AFTER))
    for m in range(evaluations):
        armed = edges[stair_start + 2 * m] + CLOCK_TO_OUTPUT
        for rise in evaluated_rises(armed, START + measured["pin_delay"], measured["evaluation_delay"]):
            hold = rise + measured["hold_delay"]
            windows.append((hold - FINE_BEFORE, hold + FINE_AFTER))
    # Only the tap being read and the tap read before it, which stays selected until the ring
    # shifts, run. The other taps reach the bus only through disabled drivers, and their nearest
    # edges fall 175 ps after the hold or 1 ns before it. Logic cycle n ends up to a period after
    # reference cycle n, so both cycles' taps run.
    def active(n):
        running = set()
        for cycle in (n - 1, n):
            slot = min(max(0, (cycle - first) // CYCLES_PER_TAP), slots - 1)
            tap = TAPS - 1 - slot % TAPS
            running |= {tap, (tap + 1) % TAPS}
        return running

    text = deck("aux bench: tap reads and thresholds", vdd, files, segments, edges, pins, vectors, stop, windows,
                active, staircase=staircase)
    vectors = run(text, "reads", folder)
    waves = Waves(vectors, vdd)

    reads = []
    for slot in range(slots):
        base = first + slot * CYCLES_PER_TAP
        tap = TAPS - 1 - slot % TAPS
        entry = {"slot": slot, "name": READS[slot // TAPS][0], "tap": tap, "problem": None}
        reads.append(entry)
        fired = waves.edges("xdut.latch_clock", "rising", edges[base + 1], edges[base + CYCLES_PER_TAP])
        if len(fired) != 1:
            entry["problem"] = f"{len(fired)} latch decisions"
            continue
        fire = float(fired[0])
        hold = waves.last_edge("xdut.sampler_on", "falling", fire, span=2e-9)
        if not any(begin + FINE_BEFORE / 2 < hold < end for begin, end in windows):
            raise BenchError(f"read {slot}: the evaluated hold at {hold * 1e9:.4g} ns lies outside the fine steps")
        entry["hold"] = hold
        entry["tap_delay"] = hold - waves.last_edge(f"tap{tap}", "rising", hold)
        entry["held"] = waves.held(fire - HELD_BEFORE)
        capture = edges[base + CYCLES_PER_TAP] + 1.5e-9
        entry["hi"] = int(waves.at("hi_read", capture) > waves.half)
        entry["lo"] = int(waves.at("lo_read", capture) > waves.half)
        armed = waves.edges("arm", "rising", edges[base + 1], edges[base + 2])
        entry["arm_latency"] = (fire - armed[0]) / PERIOD if len(armed) == 1 else math.inf
        changes = np.concatenate([waves.edges(pin, "both", fire, fire + 3e-9) for pin in ("hi", "lo")])
        entry["output_delay"] = float(changes.max() - fire) if len(changes) else None
        if slot:
            toggled = waves.edges("step", "both", edges[base], edges[base + 1])
            shifted = waves.edges("xdut.ring_shift", "rising", edges[base], edges[base + CYCLES_PER_TAP])
            entry["step_latency"] = (shifted[0] - toggled[0]) / PERIOD if len(toggled) == 1 and len(shifted) == 1 else math.inf

    # thresholds from the held sample just before each latch decision
    samples, references, hi, lo = [], [], [], []
    for m in range(evaluations):
        base = stair_start + 2 * m
        fired = waves.edges("xdut.latch_clock", "rising", edges[base], edges[base + 2])
        if len(fired) != 1:
            raise BenchError(f"staircase step {m}: {len(fired)} latch decisions")
        hold = waves.last_edge("xdut.sampler_on", "falling", fired[0], span=2e-9)
        if not any(begin + FINE_BEFORE / 2 < hold < end for begin, end in windows):
            raise BenchError(f"staircase step {m}: the evaluated hold lies outside the fine steps")
        samples.append(waves.held(fired[0] - HELD_BEFORE))
        references.append(waves.at("xdut.comp_hi", fired[0] - HELD_BEFORE) - waves.at("xdut.comp_lo", fired[0] - HELD_BEFORE))
        capture = next(t for t in edges if t > fired[0] + 1e-9) + 1.5e-9
        hi.append(int(waves.at("hi_read", capture) > waves.half))
        lo.append(int(waves.at("lo_read", capture) > waves.half))
    half = len(STAIRCASE)
    print("staircase (held_mv reference_mv hi lo): " + ", ".join(
        f"{1e3 * x:.1f} {1e3 * r:.1f} {h} {l}" for x, r, h, l in zip(samples, references, hi, lo)), file=sys.stderr)
    measured["thresholds"] = {"hi": window.threshold(samples[:half], hi[:half], above=True),
                              "lo": window.threshold(samples[half:], lo[half:], above=False)}
    if any(hi[half:]) or any(lo[:half]):
        raise BenchError("a latch decided on the wrong side of the window in the staircase")
    measured["reference"] = float(np.mean(references))
    levels = np.array(levels)
    measured["gain"] = float(np.polyfit(levels, samples, 1)[0])

    supply = np.asarray(vectors["i(vaux)"])
    time = waves.time
    span = (time >= edges[first]) & (time <= edges[read_end])
    if span.sum() < 2:
        raise BenchError("no supply current over the reads")
    current = float(np.trapezoid(supply[span], time[span]) / (time[span][-1] - time[span][0]))
    if current <= 0:
        raise BenchError("supply current of the wrong sign")
    return reads, segments, current


def judge(reads, segments, measured):
    """Wrong codes of every read against the sine at its own sampling instant."""
    fits, thresholds = measured["fits"], measured["thresholds"]
    delays = [entry["tap_delay"] for entry in reads if "tap_delay" in entry]
    common = float(np.median(delays)) if delays else math.nan
    for entry in reads:
        if entry["problem"]:
            entry["wrong"] = True
            continue
        if abs(entry["tap_delay"] - common) > TAP_TOLERANCE:
            entry["problem"] = f"sampled {entry['tap_delay'] * 1e12:.0f} ps after its tap pin, not {common * 1e12:.0f}"
        elif entry["hi"] and entry["lo"]:
            entry["problem"] = "hi and lo together"
        phase, frequency = segment_phase(segments, entry["hold"])
        lag = interpolated(fits, frequency, "lag")
        amplitude = interpolated(fits, frequency, "amplitude")
        entry["expected"] = amplitude * math.sin(phase - 2 * math.pi * frequency * lag)
        entry["accepted"] = window.accepted_codes(entry["expected"], thresholds["hi"], thresholds["lo"], GUARD)
        entry["code"] = entry["hi"] - entry["lo"]
        entry["wrong"] = bool(entry["problem"]) or entry["code"] not in entry["accepted"]

    wrong = {}
    for name, frequency, _, _ in READS:
        group = [entry for entry in reads if entry["name"] == name]
        count = sum(entry["wrong"] for entry in group)
        if name != "32":
            # one full sine, or the pattern cannot tell the harmonic
            central = [next(iter(entry["accepted"])) for entry in group
                       if "accepted" in entry and len(entry["accepted"]) == 1]
            codes = [entry.get("code", 0) for entry in group]
            if not window.single_sine(central) or not window.single_sine(codes):
                count = TAPS
        wrong[name] = count
    return wrong, common


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    files = [header] + bench_files(folder, netlist)

    measured = characterise(vdd, files, folder, probe(vdd, files, folder))
    reads, segments, current = read_taps(vdd, files, folder, measured)
    wrong, common = judge(reads, segments, measured)

    for entry in reads:
        if entry["wrong"]:
            detail = entry["problem"] or (f"code {entry['code']}, expected {sorted(entry['accepted'])} "
                                          f"for {entry['expected'] * 1e3:.1f} mV (held {entry['held'] * 1e3:.1f} mV)")
            print(f"wrong: {entry['name']} tap {entry['tap']}: {detail}", file=sys.stderr)
    print("reads (frequency tap code expected_mv held_mv):", file=sys.stderr)
    for entry in reads:
        if "code" in entry:
            print(f"  {entry['name']} {entry['tap']:2d} {entry['code']:+d} {entry['expected'] * 1e3:7.1f} "
                  f"{entry['held'] * 1e3:7.1f}", file=sys.stderr)

    good = [entry for entry in reads if not entry["problem"]]
    steps = [entry["step_latency"] for entry in good if "step_latency" in entry]
    outputs = [entry["output_delay"] for entry in good if entry.get("output_delay") is not None]
    if not steps or not outputs:
        raise BenchError("no read gave a step latency or an output change")
    fits = measured["fits"]
    held = {f"held_mv_{str(round(f / 1e8) / 10).replace('.', 'p')}": 1e3 * fits[f]["amplitude"] for f in sorted(fits)}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [("wrong_codes", sum(wrong.values())),
               *[(f"wrong_codes_{name}", wrong[name]) for name, *_ in READS],
               ("guarded_reads", sum(len(entry.get("accepted", ())) == 2 for entry in reads)),
               ("threshold_hi_mv", 1e3 * measured["thresholds"]["hi"]),
               ("threshold_lo_mv", 1e3 * measured["thresholds"]["lo"]),
               ("reference_mv", 1e3 * measured["reference"]),
               ("held_gain", measured["gain"]),
               ("window_input_mv", 1e3 * (measured["thresholds"]["hi"] - measured["thresholds"]["lo"]) / 2 / measured["gain"]),
               *held.items(),
               ("held_min_mv", min(held.values())),
               ("sample_delay_ps", 1e12 * measured["sample_delay"]),
               ("tap_delay_spread_ps", 1e12 * (max(e["tap_delay"] for e in good) - min(e["tap_delay"] for e in good))),
               ("step_latency_cycles", max(steps)),
               ("arm_latency_cycles", max(entry["arm_latency"] for entry in good)),
               ("output_delay_ns", 1e9 * max(outputs)),
               ("power_mw", 1e3 * vdd * (current + BIAS_CURRENT)),
               ("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, window.WindowError, raw.RawFileError, OSError) as error:
        print(f"aux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
