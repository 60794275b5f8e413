"""Reference phase step: the loop on the transistor detector, pump and filter against the phase-domain model."""

import math
import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
# The project root goes first, since benches/model.py would otherwise hide the model package.
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from loop import FIRST_EDGE, OSC_PERIOD, REF_EDGE, REF_PERIOD, TARGET_HZ, BenchError  # noqa: E402
from meas import crossings, raw, wander  # noqa: E402
from model import measure  # noqa: E402
from model.loop import Loop  # noqa: E402

TAPS = 16
# Taps come from bench sources at the DLL's spacing, through 200 ohm with 60 ps edges. The lead-in
# is the DLL's tap-0 delay at tt, as in the model bench.
TAP0_LEAD = 0.68e-9
TAP_EDGE = 60e-12
TAP_SOURCE_OHM = 200
DRIVEN_TAPS = (0, 2, 4, 12)

# The oscillator is a phase integrator, which trap integrates exactly at any step, so only the
# sampler's tracking of the 3.2 GHz buffer sets the step. At 25 steps a period against 50 at tt,
# every held voltage moved 0.2 mV or less, the held slope 0.4 % and model_error_pct from 1.624 to
# 1.607, for half the time.
STEP_RUN_STEP = OSC_PERIOD / 25

# step run, in reference cycles
STEP_DEG = 4.0
STEP_CYCLE = 2
COMPARED_SAMPLES = 21

# sampler runs, the loop opened at the pump: a fast walk of 108 degrees a cycle finds the held zero,
# then a slow walk of 4 degrees a cycle across it gives the held slope and pump charge as in lock
FAST_WALK_DEG = 108.0
FAST_SAMPLES = 4
SLOW_WALK_DEG = 4.0
SLOW_SAMPLES = 10
SLOW_START_DEG = -20.0

GM_HELD_V = 0.02
# held range over which the pump charge is fitted
PUMP_LINEAR_V = 0.05
# what the step runs and the sampler runs read
SAVE = ["v(trk_n)", "v(hold_p)", "v(hold_n)", "v(xvco.phase)"]
SAMPLER_SAVE = SAVE + ["v(ref)", "v(pump_en)", "i(vpump)"]


# decks

def pwl_edges(edges, rise, vdd, start_high=False):
    """A PWL source from alternating rising and falling edge times, each edge `rise` long."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for t in edges:
        points += [(t, level), (t + rise, vdd - level)]
        level = vdd - level
    # Ten digits, since the step is a few picoseconds on edges some hundred nanoseconds in.
    return "pwl(" + " ".join(f"{t:.10g} {v:.4g}" for t, v in points) + ")"


def clock_edges(first, period, high, cycles, step_s=0.0, step_cycle=None):
    """Rising and falling edges of a clock, each cycle from step_cycle on moved by step_s."""
    edges = []
    for cycle in range(cycles):
        moved = step_s if step_cycle is not None and cycle >= step_cycle else 0.0
        start = first + cycle * period + moved
        edges += [start, start + high]
    return edges


def reference_sources(cycles, vdd, step_s=0.0, step_cycle=None):
    """Reference and the taps refbuf uses, all moved together by the phase step."""
    lines = ["* reference through 50 ohm, as the top level's pin",
             "vref ref_src 0 " + pwl_edges(clock_edges(FIRST_EDGE, REF_PERIOD, REF_EDGE + 4.7e-9, cycles,
                                                        step_s, step_cycle), REF_EDGE, vdd),
             "rref ref_src ref 50",
             "* DLL taps from bench sources at their spacing, through the tap buffers' impedance, estimated"]
    centre = FIRST_EDGE + REF_EDGE / 2 + TAP0_LEAD
    for tap in DRIVEN_TAPS:
        # The tap of the cycle before the first edge is high already at the start, as in the DLL.
        first = centre + tap * REF_PERIOD / TAPS - TAP_EDGE / 2 - REF_PERIOD
        edges = clock_edges(first, REF_PERIOD, REF_PERIOD / 2, cycles + 1, step_s,
                            None if step_cycle is None else step_cycle + 1)
        start_high = edges[0] < 0 < edges[1]
        if start_high:
            edges = edges[1:]
        else:
            edges = [t for t in edges if t > 0]
        lines += [f"vtap{tap} tap{tap}_src 0 " + pwl_edges(edges, TAP_EDGE, vdd, start_high=start_high),
                  f"rtap{tap} tap{tap}_src tap{tap} {TAP_SOURCE_OHM}"]
    return lines


def loop_blocks(pump_node):
    """refbuf, sspd and bias on transistors around the behavioural oscillator, with estimated loads."""
    return [
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias",
        "* bias diodes of the DLL, aux and divider, estimated",
        "rib_dll ib_dll 0 40k",
        "rib_aux ib_aux 0 40k",
        "rib_div ib_div 0 40k",
        "xrefbuf ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd 0 refbuf",
        "* logic clock pins and the DLL input, estimated",
        "cclk clk 0 30f",
        "cdll dll_ref 0 20f",
        "* lock-state controls: polarity 0, normal gear, no sweep or preset",
        "vpol pol 0 0",
        "vgear gear 0 0",
        "vsweep sweep 0 0",
        "vpreset_en preset 0 0",
        f"xsspd vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n {pump_node} vc1 "
        "ib_sspd vdd 0 sspd",
        "* aux comparator inputs on the held voltage, estimated",
        "chold_p hold_p 0 5f",
        "chold_n hold_n 0 5f",
        "* aux sampler and ladder on the buffer, estimated",
        "caux_p vbuf_p 0 8f",
        "caux_n vbuf_n 0 8f",
        "rladder_p vbuf_p ladder_mid 10k",
        "rladder_n vbuf_n ladder_mid 10k",
        "cladder ladder_mid 0 150f",
        "xvco vctrl 0 0 0 0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ib_vco vdd 0 vco_behav "
        "f_lock={f_fit} gain={gain_fit} v_lock={v_fit}",
        "xdivider vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ib_div vdd 0 divider_behav",
    ]


def fit_include(work, freq, gain, vctrl):
    path = work / "step_fit.spice"
    path.write_text(f".param f_fit={freq:.7g} gain_fit={gain:.5g} v_fit={vctrl:.5f}\n")
    return [path, BENCHES / "behavioural/vco_behav.spice"]


def transient(end, initial, raw_name, save=SAVE):
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
            ".control",
            "set num_threads=1",
            "save " + " ".join(save),
            f"tran {STEP_RUN_STEP:.4g} {end:.6g} 0 {STEP_RUN_STEP:.4g}",
            f"write {raw_name}",
            "rusage totiter traniter tranpoints trancuts time",
            ".endc", ".end", ""]


def sampler_deck(header, netlist, includes, vdd, vlock, offset_vctrl, phase0, samples, raw_name):
    """The loop opened at the pump: vctrl held off lock, so the samples walk over the period."""
    lines = [loop.deck_head("leanlock step run: sampler, pump pulse and delay with the behavioural oscillator",
                            header, netlist, includes)]
    lines += reference_sources(samples + 2, vdd)
    lines += loop_blocks("pump_out")
    lines += ["* the pump into a held control voltage, the oscillator tuned off lock",
              f"vpump pump_out 0 {vlock:.5f}", f"vvc1 vc1 0 {vlock:.5f}",
              "rctrl vctrl_src vctrl 1k", f"vctrl vctrl_src 0 {offset_vctrl:.6f}"]
    end = FIRST_EDGE + (samples + 0.6) * REF_PERIOD
    lines += transient(end, {"xvco.phase": phase0}, raw_name, SAMPLER_SAVE)
    return "\n".join(lines)


def bias_alone():
    """Supply and bias for the detector runs, the other blocks' bias diodes as resistors."""
    return [
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias",
        "* bias diodes of the other blocks, estimated",
        "rib_vco ib_vco 0 40k",
        "rib_dll ib_dll 0 40k",
        "rib_aux ib_aux 0 40k",
        "rib_div ib_div 0 40k",
    ]


def static_deck(header, netlist, vdd, common_mode, vlock):
    """Pump Gm at DC: held voltage swept about zero with pump_en held high."""
    lines = [loop.deck_head("leanlock step run: pump Gm", header, netlist).replace(" klu", "")]
    lines += bias_alone()
    lines += [
        "xsspd buf_cm buf_cm 0 vdd vdd 0 0 0 0 vpreset hold_p hold_n pump_out vc1 ib_sspd vdd 0 sspd",
        f"vcm buf_cm 0 {common_mode:.4f}",
        f"vhold_n hold_n 0 {common_mode:.4f}",
        "vheld hold_p hold_n 0",
        f"vpump pump_out 0 {vlock:.5f}",
        f"vvc1 vc1 0 {vlock:.5f}",
        ".control",
        "set num_threads=1",
        f"dc vheld {-GM_HELD_V} {GM_HELD_V} {GM_HELD_V / 4}",
        "wrdata step_gm.dat i(vpump)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, netlist, vdd, common_mode, vlock):
    """Impedance at vctrl with the pump off and the oscillator's varactor load."""
    lines = [loop.deck_head("leanlock step run: filter impedance", header, netlist).replace(" klu", "")]
    lines += bias_alone()
    lines += [
        "xsspd buf_cm buf_cm 0 vdd 0 0 0 0 0 vpreset hold_p hold_n vctrl vc1 ib_sspd vdd 0 sspd",
        f"vcm buf_cm 0 {common_mode:.4f}",
        f"vhold_p hold_p 0 {common_mode:.4f}",
        f"vhold_n hold_n 0 {common_mode:.4f}",
        "xlpf vctrl vc1 0 vdd 0 lpf",
        "* the behavioural oscillator's varactor load, as in its model",
        "cvaractor vctrl 0 200f",
        "* control level through 10 Gohm, which sets the bias point and nothing else",
        f"vlevel level 0 {vlock:.5f}",
        "rlevel level vctrl 10g",
        "iac 0 vctrl dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "ac dec 10 10k 300meg",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        "wrdata step_filter.dat zr zi",
        ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(header, netlist, includes, vdd, initial, step_s, cycles, raw_name):
    lines = [loop.deck_head(f"leanlock step run: loop in lock, reference step of {step_s * 1e12:+.3f} ps",
                            header, netlist, includes)]
    lines += reference_sources(cycles + 1, vdd, step_s, STEP_CYCLE)
    lines += loop_blocks("vctrl")
    lines.append("xlpf vctrl vc1 gear vdd 0 lpf")
    lines += transient(FIRST_EDGE + (cycles - 1 + 0.45) * REF_PERIOD, initial, raw_name)
    return "\n".join(lines)


# measurements

def hold_times(data, vdd, after=FIRST_EDGE + 0.5 * REF_PERIOD):
    holds = crossings.crossings(data["time"], data["v(trk_n)"], level=0.5 * vdd, edge="rising")
    return holds[holds > after]


def excess_phase(data, times):
    """Oscillator phase in radians against an ideal 3.2 GHz, at each time."""
    times = np.asarray(times, dtype=float)
    return np.interp(times, data["time"], data["v(xvco.phase)"]) - 2 * math.pi * TARGET_HZ * times


def sampler_samples(data, vdd, count):
    """Hold times, held voltages, oscillator phases and pump charges of the first `count` samples."""
    time = data["time"]
    holds = hold_times(data, vdd)
    holds = holds[holds + 0.4 * REF_PERIOD < time[-1]][:count]
    if len(holds) < count:
        raise BenchError(f"the sampler run holds {len(holds)} samples, {count} expected")
    tracked = data["v(hold_p)"] - data["v(hold_n)"]
    held = np.array([np.interp(t + 3e-9, time, tracked) for t in holds])
    phases = np.interp(holds, time, data["v(xvco.phase)"])
    charges = []
    for t in holds:
        cycle = (time >= t) & (time <= t + 0.4 * REF_PERIOD)
        charges.append(np.trapezoid(data["i(vpump)"][cycle], time[cycle]))
    return holds, held, phases, np.array(charges)


def pulse_timing(data, vdd, holds):
    """Pump pulse width and its start after the hold, and the hold's delay after the reference edge."""
    time = data["time"]
    rises = crossings.crossings(time, data["v(pump_en)"], level=0.5 * vdd, edge="rising")
    falls = crossings.crossings(time, data["v(pump_en)"], level=0.5 * vdd, edge="falling")
    starts, widths = [], []
    for t in holds:
        rise = rises[(rises > t) & (rises < t + 0.6 * REF_PERIOD)]
        fall = falls[(falls > t) & (falls < t + 0.6 * REF_PERIOD)]
        if not len(rise) or not len(fall) or fall[0] < rise[0]:
            raise BenchError(f"no pump pulse after the sample at {t * 1e9:.2f} ns in the sampler run")
        starts.append(rise[0] - t)
        widths.append(fall[0] - rise[0])
    refs = loop.reference_edges(data, vdd)
    delays = [t - refs[refs < t][-1] for t in holds]
    return {"pulse_s": float(np.mean(widths)), "pulse_start_s": float(np.mean(starts)),
            "hold_delay_s": float(np.mean(delays)), "first_hold_s": float(holds[0])}


def slow_walk_figures(held, phases, charges):
    """Held slope at zero and the phase that holds zero, then pump charge per held volt near zero
    and the held voltage at which the pump's charge is zero.

    held = slope sin(phase - lag) over the walk gives both; the charge is fitted over the
    samples within the window where the pump is still linear.
    """
    slope, lag_deg = wander.hold_response(np.degrees(phases), held)
    near = np.abs(held) <= PUMP_LINEAR_V
    if near.sum() < 3:
        raise BenchError(f"only {near.sum()} samples of the slow walk lie within {PUMP_LINEAR_V * 1e3:.0f} mV of zero")
    charge_per_volt = measure.slope(held[near], charges[near])
    offset = float(np.mean(charges[near]) - charge_per_volt * np.mean(held[near]))
    return {"held_slope_v": slope, "lag_rad": math.radians(lag_deg), "charge_per_volt": charge_per_volt,
            "zero_charge_v": -offset / charge_per_volt}


def gm_figure(path):
    rows = measure.read_rows(path, 2)
    if len(rows) != 9:
        raise BenchError(f"{path} holds {len(rows)} pump points, 9 expected")
    return measure.slope(rows[:, 0], rows[:, 1])


def filter_figure(path):
    rows = measure.read_rows(path, 4)
    return measure.fit_filter(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])


def normalised_response(plus, minus, step_rad):
    """Output phase change over the step, from runs with the step in both directions.

    A later reference must be followed by a later oscillator, which is less excess phase, so
    the response rises from 0 to 1. Half the difference of the two runs cancels what the start
    leaves moving and the pump's offset, as long as both stay linear.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.ndim != 1 or plus.shape != minus.shape or len(plus) < 2:
        raise ValueError("both runs need one output phase a sample, over the same samples")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise ValueError("an output phase is not a number")
    if not (np.isfinite(step_rad) and step_rad > 0):
        raise ValueError(f"the step must be a positive number of radians, not {step_rad!r}")
    return (minus - plus) / (2 * step_rad)


def model_error_pct(measured, modelled):
    """Largest difference between two normalised step responses, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or len(measured) < 2:
        raise ValueError("the two responses need one value a sample, over the same samples")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a response value is not a number")
    return float(100 * np.max(np.abs(measured - modelled)))


# the run

def run(work, name, text, limit_s=3600):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    return loop.run_ngspice(deck, work / f"{name}.log", limit_s)


def sampler_walks(work, header, netlist, vdd, freq, gain, vctrl):
    """Sampler runs with the loop opened at the pump: hold and pulse timing, held slope, lag and pump charge."""
    start_cpu = loop.cpu_seconds()
    includes = fit_include(work, freq, gain, vctrl)
    vlock = vctrl + (TARGET_HZ - freq) / gain

    # sampler, pump pulse and delay: fast walk for the held zero, slow walk across it
    def walk_vctrl(degrees_a_cycle):
        return vlock + degrees_a_cycle / 360 / REF_PERIOD / gain

    run(work, "step_fast", sampler_deck(header, netlist, includes, vdd, vlock, walk_vctrl(FAST_WALK_DEG), 0.0,
                                        FAST_SAMPLES, "step_fast.raw"))
    data = raw.read(work / "step_fast.raw")
    holds, held, phases, _ = sampler_samples(data, vdd, FAST_SAMPLES)
    timing = pulse_timing(data, vdd, holds)
    lag = math.radians(wander.hold_response(np.degrees(phases), held)[1])
    common = float(np.mean((data["v(hold_p)"] + data["v(hold_n)"]) / 2))

    slow_hz = TARGET_HZ + SLOW_WALK_DEG / 360 / REF_PERIOD
    phase0 = (lag + math.radians(SLOW_START_DEG) - 2 * math.pi * slow_hz * timing["first_hold_s"]) % (2 * math.pi)
    run(work, "step_slow", sampler_deck(header, netlist, includes, vdd, vlock, walk_vctrl(SLOW_WALK_DEG), phase0,
                                        SLOW_SAMPLES, "step_slow.raw"))
    _, held, phases, charges = sampler_samples(raw.read(work / "step_slow.raw"), vdd, SLOW_SAMPLES)
    sampler = slow_walk_figures(held, phases, charges)
    return {"includes": includes, "vlock": vlock, "timing": timing, "common": common, "sampler": sampler,
            "cpu_s": loop.cpu_seconds() - start_cpu}


def step_comparison(work, header, netlist, vdd, freq, gain, vctrl, walks=None):
    """The step run and its block runs at this corner, the model over the same samples, and the figure.

    walks, if given, are this corner's sampler runs made earlier by the caller.
    """
    if walks is None:
        walks = sampler_walks(work, header, netlist, vdd, freq, gain, vctrl)
    start_cpu = loop.cpu_seconds()
    includes, vlock, timing, common, sampler = (walks[name] for name in
                                                ("includes", "vlock", "timing", "common", "sampler"))

    run(work, "step_gm", static_deck(header, netlist, vdd, common, vlock))
    gm = gm_figure(work / "step_gm.dat")
    run(work, "step_filter", filter_deck(header, netlist, vdd, common, vlock))
    r_ohm, c1_f, c2_f = filter_figure(work / "step_filter.dat")
    pulse_gm = sampler["charge_per_volt"] / timing["pulse_s"]
    print(f"step block runs: held slope {sampler['held_slope_v'] * 1e3:.1f} mV/rad, zero held at "
          f"{math.degrees(sampler['lag_rad']):.1f} degrees of the oscillator, hold {timing['hold_delay_s'] * 1e12:.0f} ps "
          f"after the reference edge, pump pulse {timing['pulse_s'] * 1e9:.3f} ns from "
          f"{timing['pulse_start_s'] * 1e9:.3f} ns after the hold, Gm {gm * 1e6:.2f} uS at DC and "
          f"{pulse_gm * 1e6:.2f} uS from the charge in its pulse, zero charge at "
          f"{sampler['zero_charge_v'] * 1e3:.1f} mV held, R {r_ohm / 1e3:.2f} kohm, C1 {c1_f * 1e12:.2f} pF, "
          f"C2 {c2_f * 1e12:.3f} pF (transistors, behavioural oscillator)")
    if not (gm < 0 and pulse_gm < 0 and sampler["held_slope_v"] > 0):
        raise BenchError("the pump does not lower vctrl for a positive held voltage at polarity 0")

    # step runs, started on the held zero with vctrl at 3.2 GHz, the step both ways
    cycles = STEP_CYCLE + COMPARED_SAMPLES
    phase0 = (sampler["lag_rad"] - 2 * math.pi * TARGET_HZ * timing["first_hold_s"]) % (2 * math.pi)
    initial = {"vctrl": vlock, "vc1": vlock, "xvco.phase": phase0}
    step_s = STEP_DEG / 360 * OSC_PERIOD
    phases, held = {}, {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        run(work, f"step_{name}", step_deck(header, netlist, includes, vdd, initial, sign * step_s, cycles,
                                            f"step_{name}.raw"), 3 * 3600)
        data = raw.read(work / f"step_{name}.raw")
        holds = hold_times(data, vdd)
        holds = holds[holds + 3e-9 < data["time"][-1]]
        if len(holds) < cycles - 1:
            raise BenchError(f"the step run {name} holds {len(holds)} samples, {cycles - 1} expected")
        holds = holds[:cycles - 1]
        phases[name] = excess_phase(data, holds)
        tracked = data["v(hold_p)"] - data["v(hold_n)"]
        held[name] = np.array([np.interp(t + 3e-9, data["time"], tracked) for t in holds])

    # sample k = STEP_CYCLE - 1 is the first after the step (holds start at the second reference edge)
    first = STEP_CYCLE - 1
    measured = normalised_response(phases["plus"][first:first + COMPARED_SAMPLES],
                                   phases["minus"][first:first + COMPARED_SAMPLES],
                                   2 * math.pi * STEP_DEG / 360)

    def model(pump_charge_per_volt):
        charge = abs(pump_charge_per_volt) * sampler["held_slope_v"]
        return Loop(charge, gain, r_ohm, c1_f, c2_f, timing["pulse_s"], timing["pulse_start_s"])

    modelled = model(sampler["charge_per_volt"]).step_response(COMPARED_SAMPLES)
    error = model_error_pct(measured, modelled)
    static = model(gm * timing["pulse_s"]).step_response(COMPARED_SAMPLES)
    for k in range(COMPARED_SAMPLES):
        index = first + k
        print(f"step run: sample {k:2d} after the step, held {held['plus'][index] * 1e3:7.1f} and "
              f"{held['minus'][index] * 1e3:7.1f} mV, response {measured[k]:7.3f} on transistors, "
              f"{modelled[k]:7.3f} in the model ({static[k]:6.3f} with the pump's DC Gm)")
    print(f"step run: model_error_pct is the largest difference between the two responses over samples 0 to "
          f"{COMPARED_SAMPLES - 1} after a {STEP_DEG:g} degree reference step, in percent of the step")
    return {"model_error_pct": error, "model_error_dc_gm_pct": model_error_pct(measured, static),
            "step_held_peak_mv": 1e3 * max(np.max(np.abs(h)) for h in held.values()),
            "step_cpu_s": loop.cpu_seconds() - start_cpu + walks["cpu_s"]}
