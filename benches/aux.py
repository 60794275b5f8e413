#!/usr/bin/env python3
"""Aux block bench: tap stepping, window codes, thresholds, latencies and power on transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import raw  # noqa: E402
from meas.crossings import crossings  # noqa: E402

PERIOD = 10e-9
TAPS = 16
TAP_SPACING = PERIOD / TAPS
EDGE = 60e-12
START = 20e-9
AMPLITUDE = 0.3
COMMON_MODE = 0.9
BIAS_CURRENT = 20e-6
STEPS_PER_PERIOD = 200
GUARD = 0.025
STRAY = 0.25
HELD_BEFORE = 150e-12

# logic protocol of one tap, in reference cycles
RESET_CYCLES = 3
FIRST_STEP = 5
CYCLES_PER_TAP = 7
ARM_AFTER_STEP = 3
READ_AFTER_ARM = 4

# Delay from a tap's rising edge to the instant that the aux sampler holds, at typical. At 3.1
# and 3.3 GHz the buffer crosses zero that long after the reference edge, so tap 0 samples near a
# zero crossing, as in lock, and the direction of the pattern is plain.
SAMPLE_DELAY = 300e-12

# frequency, sign of the phase step from tap to tap, rising zero crossing after the reference
# edge, and logic clock delay of the first tap
SWEEPS = {"32": (3.2e9, 0, 0.0, 0.30e-9),
          "31": (3.1e9, -1, SAMPLE_DELAY, 0.51e-9),
          "33": (3.3e9, +1, SAMPLE_DELAY, 0.72e-9)}

# bisection of a threshold: window around the nominal value and number of halvings
BISECTION_SPAN = 0.064
BISECTIONS = 6
THRESHOLD = 0.15
MAIN_CHECK = (0.2, 0.0, -0.2)


class BenchError(RuntimeError):
    pass


# Stimulus

def pwl(points):
    return " ".join(f"{t:.7g} {v:.6g}" for t, v in points)


def tap_sources(vdd, quiet=()):
    """Taps k x 625 ps after the reference edge, as PWL sources through kit inverters.
    A quiet tap stays low while the parameter taps_on is 0."""
    text = ""
    lead = 1e-9
    for k in range(TAPS):
        # the source is the inverse of the tap; its pattern starts 1 ns before the rising edge
        low = "{%g*(1-taps_on)}" % vdd if k in quiet else "0"
        shape = f"0 {vdd} {lead - EDGE / 2:.7g} {vdd} {lead + EDGE / 2:.7g} {low} " \
                f"{lead + PERIOD / 2 - EDGE / 2:.7g} {low} {lead + PERIOD / 2 + EDGE / 2:.7g} {vdd} {PERIOD:.7g} {vdd}"
        delay = START + k * TAP_SPACING - lead
        text += f"vtap{k} tap{k}_source 0 pwl({shape}) r=0 td={delay:.7g}\n"
        text += f"xtap{k} tap{k}_source 0 0 vdd vdd tap{k} sky130_fd_sc_hd__inv_2\n"
    return text


def block(vdd, quiet=()):
    """The block, its supply and bias, the buffer and main-hold source impedances and the taps."""
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    return (f"vdd vdd 0 {vdd}\n"
            f"vaux vdd vdd_aux 0\n"
            f"xdut vbuf_p vbuf_n hold_p hold_n {taps} step arm mode ring_rst hi lo ibias vdd_aux 0 aux\n"
            f"ibias vdd ibias {BIAS_CURRENT}\n"
            "rbuf_p buf_p vbuf_p 100\nrbuf_n buf_n vbuf_n 100\n"
            # main held voltage on 150 fF; 10 kohm lets one evaluation's kickback decay before the next
            "rhold_p main_p hold_p 10k\nrhold_n main_n hold_n 10k\n"
            "chold_p hold_p 0 150f\nchold_n hold_n 0 150f\n"
            + tap_sources(vdd, quiet))


def clock_edges(phases, cycles):
    """Rising edges of the logic clock; phases[n] is the delay of edge n after its reference edge."""
    times = [START + phases[0]]
    for n in range(1, cycles):
        shift = (phases[n] - phases[n - 1]) % PERIOD
        times.append(times[-1] + PERIOD + shift)
    return times


def logic(program, edges, vdd):
    """The logic clock and kit flip-flops that drive the control pins and capture hi and lo."""
    shape = [(0, vdd)]
    for t in edges:
        shape += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0), (t + PERIOD / 2 - EDGE / 2, 0), (t + PERIOD / 2 + EDGE / 2, vdd)]
    text = f"vclock clock_source 0 pwl({pwl(shape)})\n"
    text += "xclock clock_source 0 0 vdd vdd clock sky130_fd_sc_hd__inv_2\n"
    for pin, levels in program.items():
        if isinstance(levels, str):
            text += f"v{pin} {pin}_data 0 {levels}\n"
        else:
            shape = [(0.0, levels[0] * vdd)]
            for n in range(1, len(levels)):
                if levels[n] != levels[n - 1]:
                    # data changes half way between edges, clear of setup and hold
                    t = (edges[n - 1] + edges[n]) / 2
                    shape += [(t - 50e-12, levels[n - 1] * vdd), (t + 50e-12, levels[n] * vdd)]
            text += f"v{pin} {pin}_data 0 pwl({pwl(shape)})\n"
        text += f"xlogic_{pin} clock {pin}_data 0 0 vdd vdd {pin} sky130_fd_sc_hd__dfxtp_1\n"
    text += "xread_hi clock hi 0 0 vdd vdd hi_read sky130_fd_sc_hd__dfxtp_1\n"
    text += "xread_lo clock lo 0 0 vdd vdd lo_read sky130_fd_sc_hd__dfxtp_1\n"
    return text


def run(deck, name, folder):
    """Run one deck in the run folder; any ngspice error stops the bench."""
    path = Path(folder) / f"aux_{name}.sp"
    log = path.with_suffix(".log")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name}: {bad[:2] or done.returncode}; see {log}")
    return text


# Tap sweep

def sweep_program(taps=TAPS):
    """Reset, then for each tap: toggle step, wait, arm, wait, read and disarm."""
    cycles = FIRST_STEP + taps * CYCLES_PER_TAP + 1
    levels = {"ring_rst": [1 if n < RESET_CYCLES else 0 for n in range(cycles)],
              "step": [0] * cycles, "arm": [0] * cycles, "mode": [1] * cycles}
    for i in range(taps):
        toggle = FIRST_STEP + i * CYCLES_PER_TAP
        for n in range(toggle, cycles):
            levels["step"][n] ^= 1
        for n in range(toggle + ARM_AFTER_STEP, toggle + ARM_AFTER_STEP + READ_AFTER_ARM):
            levels["arm"][n] = 1
    return levels, cycles


def sweep_phases(first, cycles):
    """Each tap's slot moves the logic clock on by one tap spacing, so the step toggles
    sweep the whole reference period across the sixteen taps."""
    phases = []
    for n in range(cycles):
        slot = max(0, (n - FIRST_STEP) // CYCLES_PER_TAP)
        phases.append((first + slot * TAP_SPACING) % PERIOD)
    return phases


SWEEP_VECTORS = ["step", "arm", "hi", "lo", "hi_read", "lo_read", "tap0", "xdut.latch_clock",
                 "xdut.comp_p", "xdut.comp_n", "xdut.comp_hi", "xdut.comp_lo"] + [f"xdut.sel{k}" for k in range(TAPS)]


def sweep_deck(name, frequency, zero, first_phase, vdd, header, netlist, taps=TAPS):
    levels, cycles = sweep_program(taps)
    edges = clock_edges(sweep_phases(first_phase, cycles), cycles)
    stop = edges[-1] + 2e-9
    phase = (-360.0 * frequency * (START + zero)) % 360.0
    vectors = " ".join(f"v({name})" for name in SWEEP_VECTORS)
    deck = (f"aux tap sweep at {frequency / 1e9:.2f} GHz\n"
            f".include {header}\n.include {netlist}\n"
            + block(vdd)
            + f"vbuf_p buf_p 0 sin({COMMON_MODE} {AMPLITUDE / 2} {frequency} 0 0 {phase:.6f})\n"
            + f"vbuf_n buf_n 0 sin({COMMON_MODE} {-AMPLITUDE / 2} {frequency} 0 0 {phase:.6f})\n"
            + f"vmain_p main_p 0 {COMMON_MODE}\nvmain_n main_n 0 {COMMON_MODE}\n"
            + logic(levels, edges, vdd)
            + ".options method=trap klu bypass=1\n"
            + ".control\n"
            + f"save {vectors}\n"
            + f"tran 10p {stop:.7g} 0 {PERIOD / STEPS_PER_PERIOD:.4g}\n"
            + "linearize\n"
            + f"write aux_{name}.raw {vectors}\n"
            + ".endc\n.end\n")
    return deck, edges


def first_crossing(time, signal, level, edge, start, stop):
    times = crossings(time, signal, level, edge)
    times = times[(times >= start) & (times <= stop)]
    return times


def analyse_sweep(vectors, edges, vdd, taps=TAPS):
    """Per tap: the read code, the held sample, and the step and arm timing."""
    time = vectors["time"]
    half = vdd / 2

    def wave(name):
        return vectors[f"v({name})"]

    reads = []
    for i in range(taps):
        tap = (TAPS - 2 - i) % TAPS
        slot = FIRST_STEP + i * CYCLES_PER_TAP
        toggle, armed, read = edges[slot], edges[slot + ARM_AFTER_STEP], edges[slot + CYCLES_PER_TAP]

        step = first_crossing(time, wave("step"), half, "both", toggle, toggle + 2e-9)
        chosen = first_crossing(time, wave(f"xdut.sel{tap}"), half, "rising", toggle, read)
        arm = first_crossing(time, wave("arm"), half, "rising", armed, armed + 2e-9)
        evaluations = first_crossing(time, wave("xdut.latch_clock"), half, "rising", armed, read)
        if len(step) != 1 or len(arm) != 1:
            raise BenchError(f"tap {tap}: the logic did not toggle step or raise arm once")

        after = read + 1.5e-9
        selected = [k for k in range(TAPS) if np.interp(after, time, wave(f"xdut.sel{k}")) > half]
        entry = {"tap": tap, "step": step[0], "arm": arm[0], "selected": selected,
                 "evaluations": evaluations, "chosen": chosen,
                 "hi": int(np.interp(after, time, wave("hi_read")) > half),
                 "lo": int(np.interp(after, time, wave("lo_read")) > half)}
        if len(evaluations):
            # held sample and reference, clear of the hold edge and of the latch's kickback
            instant = evaluations[0] - HELD_BEFORE
            entry["sample"] = float(np.interp(instant, time, wave("xdut.comp_p"))
                                    - np.interp(instant, time, wave("xdut.comp_n")))
            entry["reference"] = float(np.interp(instant, time, wave("xdut.comp_hi"))
                                       - np.interp(instant, time, wave("xdut.comp_lo")))
            # when hi or lo changes, the delay from the latch clock to the pin
            changes = np.concatenate([first_crossing(time, wave(pin), half, "both", evaluations[0], evaluations[0] + 3e-9)
                                      for pin in ("hi", "lo")])
            entry["output_delay"] = float(changes.max() - evaluations[0]) if len(changes) else None
        reads.append(entry)
    return reads


# Thresholds, main path and power, with DC inputs

STATIC_PHASE = 0.3e-9
STATIC_CYCLES = 15
STATIC_ARM = 3
CHECK_CYCLES = 4
QUIET = [k for k in range(TAPS) if k not in (8, TAPS - 1)]


def static_edges():
    return clock_edges([STATIC_PHASE] * STATIC_CYCLES, STATIC_CYCLES)


def static_deck(vdd, header, netlist):
    """One ngspice run: the four thresholds by bisection, then the main-path check with its power.

    The bisections drive only tap 8 and tap 15, the taps that clock the comparator in main mode
    and after a ring reset, which keeps each run short."""
    edges = static_edges()
    program = {"ring_rst": [1, 1] + [0] * (STATIC_CYCLES - 2),
               "step": [0] * STATIC_CYCLES,
               "arm": [0] * STATIC_ARM + [1] * (STATIC_CYCLES - STATIC_ARM),
               "mode": "{%g*mode_on}" % vdd}

    # main held voltage: three levels, each changing 8 ns after a reference edge, after tap 8 has
    # compared the last cycle at the old level
    main = [(0.0, MAIN_CHECK[0])]
    for j in range(1, len(MAIN_CHECK)):
        t = START + (CHECK_CYCLES * j) * PERIOD + 8e-9
        main += [(t - 50e-12, MAIN_CHECK[j - 1]), (t + 50e-12, MAIN_CHECK[j])]

    def main_source(sign):
        points = " ".join(f"{t:.7g} {{{COMMON_MODE}{sign}(main_diff+check*{level})/2}}" for t, level in main)
        return f"pwl({points})"

    lines = [f"aux thresholds and main path\n.include {header}\n.include {netlist}\n",
             ".param aux_diff=0 main_diff=0 mode_on=1 taps_on=0 check=0\n",
             block(vdd, QUIET),
             f"vbuf_p buf_p 0 {{{COMMON_MODE}+aux_diff/2}}\nvbuf_n buf_n 0 {{{COMMON_MODE}-aux_diff/2}}\n",
             f"vmain_p main_p 0 {main_source('+')}\nvmain_n main_n 0 {main_source('-')}\n",
             logic(program, edges, vdd),
             ".options method=trap klu bypass=1\n.control\n"]

    # aux-path thresholds read four cycles after arm, main-path thresholds after three tap 8 edges
    aux_read = edges[STATIC_ARM + READ_AFTER_ARM] + 1.5e-9
    main_read = edges[3] + 1.5e-9
    cases = [("aux_hi", 1, "aux_diff", "hi", THRESHOLD, aux_read),
             ("aux_lo", 1, "aux_diff", "lo", -THRESHOLD, aux_read),
             ("main_hi", 0, "main_diff", "hi", THRESHOLD, main_read),
             ("main_lo", 0, "main_diff", "lo", -THRESHOLD, main_read)]
    tmax = PERIOD / STEPS_PER_PERIOD
    half = vdd / 2
    for name, mode, parameter, pin, nominal, read in cases:
        # in aux mode, the held sample and reference just before the latch fires
        held = (f"  let fired = -1\n  meas tran fired when v(xdut.latch_clock)={half} rise=1\n"
                f"  let instant = fired - {HELD_BEFORE}\n"
                + "".join(f"  let {node} = -1\n  meas tran {node} find v(xdut.{node}) at=$&instant\n"
                          for node in ("comp_p", "comp_n", "comp_hi", "comp_lo"))
                + f"  echo \"held {name} $&fired $&comp_p $&comp_n $&comp_hi $&comp_lo\"\n")
        lines.append(f"alterparam mode_on={mode}\nalterparam aux_diff=0\nalterparam main_diff=0\n"
                     f"let lower = {nominal - BISECTION_SPAN / 2}\nlet upper = {nominal + BISECTION_SPAN / 2}\n"
                     f"let k = 0\nwhile k < {BISECTIONS}\n"
                     f"  let mid = (lower + upper) / 2\n"
                     f"  alterparam {parameter} = $&mid\n  reset\n"
                     f"  tran 10p {read + 0.5e-9:.7g} 0 {tmax:.4g}\n"
                     f"  let code = -1\n"
                     f"  meas tran code find v({pin}_read) at={read:.7g}\n"
                     f"  echo \"bisect {name} $&mid $&code\"\n"
                     + (held if mode else "")
                     # hi is set above its threshold, lo below its own
                     + f"  if code {'>' if pin == 'hi' else '<'} {vdd / 2}\n    let upper = mid\n  else\n    let lower = mid\n  end\n"
                     f"  let k = k + 1\nend\n")

    stop = edges[-1] + 1.5e-9
    lines.append("alterparam mode_on=0\nalterparam taps_on=1\nalterparam check=1\n"
                 "alterparam aux_diff=0\nalterparam main_diff=0\nreset\n"
                 f"tran 10p {stop:.7g} 0 {tmax:.4g}\n")
    for j in range(len(MAIN_CHECK)):
        for n in range(CHECK_CYCLES * j + 3, CHECK_CYCLES * j + 6):
            at = edges[n] + 1.5e-9
            lines.append(f"let h = -1\nlet l = -1\n"
                         f"meas tran h find v(hi_read) at={at:.7g}\nmeas tran l find v(lo_read) at={at:.7g}\n"
                         f"echo \"main {j} $&h $&l\"\n")
    lines.append(f"let supply = 0\nmeas tran supply avg i(vaux) from={edges[3]:.7g} to={edges[-1]:.7g}\n"
                 "echo \"supply $&supply\"\n.endc\n.end\n")
    return "".join(lines)


def read_static(text, vdd):
    """Thresholds in volts, the latch offsets on held values, main-path errors and the block's
    mean supply current."""
    thresholds = {}
    offsets = []
    for name in ("aux_hi", "aux_lo"):
        held = [[float(x) for x in fields] for fields in re.findall(rf"^held {name} (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)]
        if len(held) != BISECTIONS or any(min(fields) < 0 for fields in held):
            raise BenchError(f"bisection {name}: held values missing or failed")
        fired, p, n, high, low = held[-1]
        # the last step lies within a bisection resolution of the threshold
        offsets.append((p - n) - (high - low) if name.endswith("hi") else (p - n) + (high - low))
    for name in ("aux_hi", "aux_lo", "main_hi", "main_lo"):
        steps = [(float(mid), float(code)) for mid, code in re.findall(rf"^bisect {name} (\S+) (\S+)", text, re.M)]
        if len(steps) != BISECTIONS or any(code < -0.5 for _, code in steps):
            raise BenchError(f"bisection {name}: {len(steps)} of {BISECTIONS} steps, or a failed read")
        nominal = THRESHOLD if name.endswith("hi") else -THRESHOLD
        lower, upper = nominal - BISECTION_SPAN / 2, nominal + BISECTION_SPAN / 2
        for mid, code in steps:
            if abs(mid - (lower + upper) / 2) > 1e-6:
                raise BenchError(f"bisection {name} lost its place at {mid}")
            above = code > vdd / 2 if name.endswith("hi") else code < vdd / 2
            lower, upper = (lower, mid) if above else (mid, upper)
        if min(upper - (nominal - BISECTION_SPAN / 2), (nominal + BISECTION_SPAN / 2) - lower) < 2 * (upper - lower):
            raise BenchError(f"threshold {name} lies at the edge of its bisection window")
        thresholds[name] = (lower + upper) / 2

    expected = {0: (1, 0), 1: (0, 0), 2: (0, 1)}
    reads = [(int(j), float(h), float(l)) for j, h, l in re.findall(r"^main (\d) (\S+) (\S+)", text, re.M)]
    if len(reads) != 3 * len(MAIN_CHECK) or any(h < -0.5 or l < -0.5 for _, h, l in reads):
        raise BenchError("main-path check: missing or failed reads")
    errors = sum((int(h > vdd / 2), int(l > vdd / 2)) != expected[j] for j, h, l in reads)

    found = re.findall(r"^supply (\S+)", text, re.M)
    # the current through vaux runs from vdd into the block
    if len(found) != 1 or float(found[0]) <= 0:
        raise BenchError("supply current missing or of the wrong sign")
    return thresholds, tuple(offsets), errors, float(found[0])


# Figures

def window_code(value, thresholds):
    return int(value > thresholds[0]) - int(value < thresholds[1])


def fit_taps(samples, sign):
    """Amplitude and phase at tap 0 of a sine that moves by sign x 2 pi / 16 a tap, and the rms residual."""
    x = sign * 2 * np.pi * np.arange(TAPS) / TAPS
    basis = np.column_stack([np.cos(x), np.sin(x)])
    (c, s), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = float(np.sqrt(np.mean((samples - basis @ (c, s)) ** 2)))
    return float(np.hypot(c, s)), float(np.arctan2(c, s)), residual


def sweep_figures(reads, offsets, frequency, sign):
    """Errors and timing of one sweep.

    A tap is in error when it was selected or evaluated wrongly, or when its code differs from
    the window code of its held sample. The window is the held reference plus the latch offsets
    found by the bisections, and a sample within GUARD of it is left out. At 3.1 and 3.3 GHz the
    held samples must also follow one sine in the expected direction, with tap 0 near its zero
    crossing."""
    result = {"errors": 0, "sequence": 0, "skipped": 0}
    codes, samples = {}, {}
    for entry in reads:
        if entry["selected"] != [entry["tap"]] or len(entry["evaluations"]) != 1 or len(entry["chosen"]) != 1:
            result["sequence"] += 1
            continue
        if entry["hi"] and entry["lo"]:
            result["errors"] += 1
            continue
        code = entry["hi"] - entry["lo"]
        codes[entry["tap"]], samples[entry["tap"]] = code, entry["sample"]
        window = (entry["reference"] + offsets[0], -entry["reference"] + offsets[1])
        if min(abs(entry["sample"] - level) for level in window) < GUARD:
            result["skipped"] += 1
        elif code != window_code(entry["sample"], window):
            result["errors"] += 1
    result["errors"] += result["sequence"]

    good = [entry for entry in reads if entry["tap"] in codes]
    result["step"] = max((entry["chosen"][0] - entry["step"] for entry in good), default=math.inf) / PERIOD
    result["arm"] = max((entry["evaluations"][0] - entry["arm"] for entry in good), default=math.inf) / PERIOD
    result["output"] = [entry["output_delay"] for entry in good if entry["output_delay"] is not None]

    if sign == 0:
        values = list(codes.values())
        result["mixed"] = min(values.count(1), values.count(-1)) + (TAPS - len(values))
        result["spread"] = max(samples.values()) - min(samples.values()) if samples else math.inf
        return result

    if len(samples) < TAPS:
        result["errors"] = TAPS
        return result
    held = np.array([samples[k] for k in range(TAPS)])
    amplitude, phase, residual = fit_taps(held, sign)
    result.update(amplitude=amplitude, phase=phase, residual=residual)
    if abs(phase) > np.pi / 2:
        # the pattern runs the wrong way, or tap 0 is far from its zero crossing
        result["errors"] = TAPS
        return result
    fitted = amplitude * np.sin(phase + sign * 2 * np.pi * np.arange(TAPS) / TAPS)
    stray = [k for k in range(TAPS) if abs(held[k] - fitted[k]) > STRAY * amplitude]
    result["errors"] += len(stray)
    return result


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None

    text = run(static_deck(vdd, header, netlist), "static", folder)
    thresholds, offsets, main_errors, supply = read_static(text, vdd)

    results = {}
    for name, (frequency, sign, zero, phase) in SWEEPS.items():
        deck, edges = sweep_deck(name, frequency, zero, phase, vdd, header, netlist)
        run(deck, name, folder)
        path = folder / f"aux_{name}.raw"
        vectors = raw.read(path)
        path.unlink()
        tap0 = first_crossing(vectors["time"], vectors["v(tap0)"], vdd / 2, "rising", START, START + PERIOD)
        if len(tap0) != 1:
            raise BenchError(f"sweep {name}: no tap 0 edge after the first reference edge")
        results[name] = sweep_figures(analyse_sweep(vectors, edges, vdd), offsets, frequency, sign)
        if sign:
            # delay from the tap 0 pin to the instant that the held sine has the phase of tap 0
            results[name]["delay"] = START + zero + results[name].get("phase", math.nan) / (2 * np.pi * frequency) - tap0[0]

    outputs = [delay for result in results.values() for delay in result["output"]]
    if not outputs:
        raise BenchError("hi and lo never changed after an evaluation")
    sweeps = list(results.values())
    figures = [
        ("aux_mixed_32", results["32"]["mixed"]),
        ("aux_errors_32", results["32"]["errors"]),
        ("aux_errors_31", results["31"]["errors"]),
        ("aux_errors_33", results["33"]["errors"]),
        ("aux_sequence_errors", sum(result["sequence"] for result in sweeps)),
        ("aux_main_errors", main_errors),
        ("comparator_offset_hi_mv", 1e3 * thresholds["aux_hi"]),
        ("comparator_offset_lo_mv", 1e3 * thresholds["aux_lo"]),
        ("comparator_main_hi_mv", 1e3 * thresholds["main_hi"]),
        ("comparator_main_lo_mv", 1e3 * thresholds["main_lo"]),
        ("aux_power_mw", 1e3 * vdd * (supply + BIAS_CURRENT)),
        ("aux_step_latency_cycles", max(result["step"] for result in sweeps)),
        ("aux_arm_latency_cycles", max(result["arm"] for result in sweeps) + max(outputs) / PERIOD),
        ("aux_output_delay_ns", 1e9 * max(outputs)),
        ("aux_spread_32_mv", 1e3 * results["32"]["spread"]),
        ("aux_held_amplitude_mv", 1e3 * np.mean([results[n].get("amplitude", math.nan) for n in ("31", "33")])),
        ("aux_fit_residual_mv", 1e3 * max(results[n].get("residual", math.nan) for n in ("31", "33"))),
        ("aux_sample_delay_ps", 1e12 * np.mean([results[n]["delay"] for n in ("31", "33")])),
    ]
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, OSError) as error:
        print(f"aux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
