#!/usr/bin/env python3
"""Loop bench: the whole transistor deck at one corner, started in lock from a probe run's waveforms."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches/behavioural"
sys.path.insert(0, str(ROOT))

from meas import crossings, power, raw, wander  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 0.3e-9
RATIO = 32
TARGET_HZ = RATIO / REF_PERIOD
OSC_PERIOD = 1 / TARGET_HZ
OSC_STEP = OSC_PERIOD / 50
CODES = range(16)
BISECTIONS = 7
VCTRL_SPAN = (0.35, 1.45)
TAP0_STEP = 0.02
FIRST_EDGE = 0.5e-9

# transistor run, in reference cycles
PROBE_CYCLES = 2.5
# The second probe starts near lock, and its last cycle gives the control voltage of 3.2 GHz.
SECOND_PROBE_CYCLES = 2
LOCK_CYCLES = 1
# The run starts at the loop's equilibrium with the oscillator settled, so two cycles come
# before the ten that are measured.
TRANSISTOR_CYCLES = 12
WANDER_CYCLES = 10
WINDOW_V = 0.15
# The main sampler holds about 60 ps after trk_n crosses mid-rail (sspd's bootstrap).
SAMPLE_LAG = 60e-12

ADDR_LOCK_THRESHOLD = 1
ADDR_WARM_START = 6
ADDR_HARMONIC = 7
TOP_KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]
# A singular matrix that gmin stepping resolves in the operating point is no failure; a run that
# stops short is caught by the length of its raw file.
FATAL = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "measure failed", "no such vector")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck_path, log_path, limit_s, may_fail=()):
    """Run a deck; any error fails it, except a failed measure of a name in may_fail."""
    command = ["ngspice", "-b", str(deck_path)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log,
                                stderr=subprocess.STDOUT, timeout=limit_s)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    lines = [line for line in text.splitlines()
             if not any(f"measure  {name}  " in line for name in may_fail)]
    for marker in FATAL:
        if any(marker in line for line in lines):
            raise BenchError(f"ngspice reported '{marker}' on {deck_path.name}, see {log_path}")
    return text


def kit_cells(work, names):
    """The top level's own kit cells, taken from the kit's library into the run folder.

    Including the whole library costs over a minute of subcircuit expansion a run.
    """
    library = pathlib.Path(setting("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text().splitlines()
    found = []
    for name in names:
        start = next((i for i, line in enumerate(text) if line.split()[:2] == [".subckt", name]), None)
        if start is None:
            raise BenchError(f"{name} is not in {library}")
        end = next(i for i in range(start, len(text)) if text[i].startswith(".ends"))
        found += text[start:end + 1]
    path = work / "top_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def deck_head(title, header, netlist, includes=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    # bypass=1 would save a quarter of the time, but it leaks several uA out of vctrl through
    # the varactors' skipped charge updates, which no pump in lock can follow.
    lines += [".options method=trap klu", ""]
    return "\n".join(lines)


def start_state(initial, hold=False):
    """Start voltages, as .ic lines or held through the operating point by switched sources.

    ngspice enforces every .ic in every iteration of the operating point with a search over all
    nodes of the matrix, which cost about 0.4 s an iteration with the whole deck's 326 start
    voltages, some 200 s an operating point. With hold set, each node is held instead by a
    source through a switch that opens 10 fs into the run, which takes about 8 s. The switch's
    1 mohm moves a node by its current times 1 mohm, 25 uV on the coil's ends at 25 mA. A
    smaller resistance stopped the first step.
    """
    if not hold:
        return [".ic " + " ".join(f"v({node})={value:.5g}" for node, value in initial.items())]
    lines = ["* start voltages, held through the operating point and released at 10 fs",
             "vstart_hold start_hold 0 pwl(0 1 10f 0)",
             ".model start_switch sw vt=0.5 vh=0 ron=1m roff=1e15"]
    for index, (node, value) in enumerate(initial.items()):
        lines += [f"shold{index} {node} hold{index} start_hold 0 start_switch", f"vhold{index} hold{index} 0 {value:.5g}"]
    return lines


# oscillator alone

def oscillator_alone(code, vctrl, vdd, bias_comment=None):
    """The oscillator with its bias cell, coil and estimated loads, kicked from rest."""
    lines = ["vsupply vdd 0 {vdd}"]
    if bias_comment:
        lines.append(bias_comment)
    lines += [
        "xbias vdd 0 vdd ib_sspd ib ib_dll ib_aux ib_div vpreset bias",
        "* other blocks' bias diodes, estimated",
        "rib_sspd ib_sspd 0 40k",
        "rib_dll ib_dll 0 40k",
        "rib_aux ib_aux 0 40k",
        "rib_div ib_div 0 40k",
        "rctrl vctrl_src vctrl 1k",
        f"vctrl vctrl_src 0 {vctrl}",
    ]
    lines += [f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
    lines += [
        "xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ib vdd 0 vco",
        "xcoil coil_p coil_n 0 coil",
        "* sampler and divider loads, estimated",
        "cbuf_p vbuf_p 0 155f",
        "cbuf_n vbuf_n 0 155f",
        "cdiv_p vdiv_p 0 55f",
        "cdiv_n vdiv_n 0 55f",
        ".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8",
    ]
    return lines


def vco_deck(header, netlist, points, vdd):
    """One ngspice run that measures the oscillator at each (code, vctrl) point."""
    lines = [deck_head("leanlock loop bench: oscillator search", header, netlist)]
    lines += oscillator_alone(0, "0.9", vdd,
                              "* the bias cell's own current, which moves the oscillator by several MHz against an ideal 20 uA")
    lines += [
        ".control",
        "set num_threads=1",
        "echo -n > vco_points.dat",
    ]
    for code, vctrl in points:
        lines += [f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [
            f"alter vctrl dc = {vctrl}",
            f"tran {OSC_STEP:.4g} 16n 0 {OSC_STEP:.4g}",
            "let vdiff = v(vbuf_p) - v(vbuf_n)",
            "meas tran t_first when vdiff=0 rise=25",
            "meas tran t_last when vdiff=0 rise=45",
            "let freq = 20/(t_last - t_first)",
            f"echo {code} {vctrl} $&freq $&t_first >> vco_points.dat",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(path, expected):
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 4:
            raise BenchError(f"garbled oscillator point '{line}' in {path}")
        rows.append((int(parts[0]), float(parts[1]), float(parts[2]), float(parts[3])))
    if len(rows) != expected:
        raise BenchError(f"{path} holds {len(rows)} oscillator points, expected {expected}")
    return rows


def measure_point(work, header, netlist, vdd, code, vctrl):
    deck = work / "vco_point.sp"
    deck.write_text(vco_deck(header, netlist, [(code, round(vctrl, 5))], vdd))
    run_ngspice(deck, work / "vco_point.log", 600)
    _, _, freq, crossing = read_points(work / "vco_points.dat", 1)[0]
    return freq, crossing


def nearest_code(frequency_of, codes, target):
    """Code of a monotonic bank whose frequency is nearest the target, measuring few codes.

    The codes are halved about the target, so sixteen codes take five or six points. Each
    frequency is measured once and kept, and the table of them is returned with the code.
    """
    codes = list(codes)
    known = {}

    def frequency(code):
        if code not in known:
            known[code] = frequency_of(code)
        return known[code]

    middle = len(codes) // 2 - 1
    rising = frequency(codes[middle + 1]) > frequency(codes[middle])
    low, high = -1, len(codes)
    while high - low > 1:
        index = (low + high) // 2
        if (frequency(codes[index]) < target) == rising:
            low = index
        else:
            high = index
    nearest = [codes[index] for index in (low, high) if 0 <= index < len(codes)]
    return min(nearest, key=lambda code: abs(frequency(code) - target)), known


def bisect_control(frequency_of, middle_freq, span=VCTRL_SPAN, steps=BISECTIONS):
    """vctrl for 3.2 GHz and the local gain, by bisection of span limited by count.

    middle_freq is the frequency already measured at the middle of the span. An end of the span
    is measured only if the bisection never leaves it, so no point runs twice.
    """
    low, high = (span[0], None), (span[1], None)
    for step in range(steps):
        middle = 0.5 * (low[0] + high[0])
        freq = middle_freq if step == 0 else frequency_of(middle)
        if freq < TARGET_HZ:
            low = (middle, freq)
        else:
            high = (middle, freq)
    if low[1] is None:
        low = (low[0], frequency_of(low[0]))
    if high[1] is None:
        high = (high[0], frequency_of(high[0]))
    if not low[1] < TARGET_HZ < high[1]:
        raise BenchError(f"{low[0]:.4f} to {high[0]:.4f} V spans {low[1] / 1e9:.4f} to {high[1] / 1e9:.4f} GHz, "
                         "which misses 3.2 GHz")
    gain = (high[1] - low[1]) / (high[0] - low[0])
    return low[0] + (TARGET_HZ - low[1]) / gain, gain


def find_band(work, header, netlist, vdd):
    """Code whose middle control voltage is nearest 3.2 GHz, then vctrl for 3.2 GHz by bisection."""
    def frequency_of(code, vctrl):
        return measure_point(work, header, netlist, vdd, code, vctrl)[0]

    middle = round(0.5 * sum(VCTRL_SPAN), 5)
    code, middles = nearest_code(lambda code: frequency_of(code, middle), CODES, TARGET_HZ)
    # the tuning curve bends hard near 0.9 V, so bisect rather than use a secant
    try:
        vctrl, gain = bisect_control(lambda vctrl: frequency_of(code, vctrl), middles[code])
    except BenchError as error:
        raise BenchError(f"code {code}: {error}") from None
    freq, crossing = measure_point(work, header, netlist, vdd, code, vctrl)
    return code, vctrl, freq, gain, crossing


# oscillator pre-run
# Kicked from rest with 0.2 V across the tank, the oscillator overshoots to about 1.5 times its
# amplitude, and its buffers' common-mode nodes take some 40 ns to settle. That moved its
# frequency by about 2 MHz at a fixed vctrl over the first five cycles of every whole-deck run,
# which the loop then took many cycles to pull back. The oscillator is therefore run alone
# first, and the whole deck starts from its settled node voltages, with the coil carrying the
# settled peak current at a zero crossing of the tank.
OSC_PRERUN_TIME = 60e-9
OSC_PRERUN_PERIODS = 32
COIL_SERIES = ("xcoil.mid", "coil_n")


def oscillator_prerun_deck(header, netlist, code, vctrl, vdd):
    lines = [deck_head("leanlock loop bench: oscillator pre-run", header, netlist)]
    lines += oscillator_alone(code, f"{vctrl:.5f}", vdd)
    lines += [
        ".control",
        "set num_threads=1",
        "save all",
        f"tran {OSC_STEP:.4g} {OSC_PRERUN_TIME:.4g} 0 {OSC_STEP:.4g}",
        "write osc_prerun.raw",
        "rusage totiter tranpoints time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settled_oscillator(data):
    """Start voltages of the whole deck's oscillator from a pre-run's last OSC_PRERUN_PERIODS periods.

    Every internal node of the oscillator and its bias input start at their mean. The tank nodes
    are left free, and the coil's ends are set so that its series resistor carries the settled
    peak current, which the operating point passes through the coil's inductor.
    """
    data = {name[2:-1] if name.startswith("v(") else name: values for name, values in data.items()}
    for name in ("time", "coil_p", "coil_n", *COIL_SERIES, "ib"):
        if name not in data:
            raise BenchError(f"the oscillator pre-run holds no {name}")
    time = data["time"]
    edges = crossings.crossings(time, data["coil_p"] - data["coil_n"], edge="rising")
    if len(edges) < OSC_PRERUN_PERIODS + 1:
        raise BenchError(f"the oscillator pre-run holds {len(edges)} oscillator crossings")
    start, stop = edges[-OSC_PRERUN_PERIODS - 1], edges[-1]
    inside = (time >= start) & (time <= stop)

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    state = {f"xtop.{name}": mean(values) for name, values in data.items()
             if name.startswith("xvco.") and name.count(".") == 1 and name not in ("xvco.tank_p", "xvco.tank_n")}
    if len(state) < 4:
        raise BenchError("the oscillator pre-run holds too few oscillator nodes")
    state["xtop.ib_vco"] = mean(data["ib"])
    drop = float(np.max(np.abs(data[COIL_SERIES[0]] - data[COIL_SERIES[1]])[inside]))
    common = mean(0.5 * (data["coil_p"] + data["coil_n"]))
    state.update({"coil_p": common + 0.5 * drop, "coil_n": common - 0.5 * drop})
    frequency = OSC_PRERUN_PERIODS / (stop - start)
    amplitude = 0.5 * float(np.ptp((data["coil_p"] - data["coil_n"])[inside]))
    return state, {"frequency": frequency, "amplitude": amplitude, "coil_drop": drop}


def oscillator_prerun(work, header, netlist, vdd, code, vctrl):
    deck = work / "osc_prerun.sp"
    deck.write_text(oscillator_prerun_deck(header, netlist, code, vctrl, vdd))
    run_ngspice(deck, work / "osc_prerun.log", 1200)
    path = work / "osc_prerun.raw"
    data = raw.read(path)
    if data["time"][-1] < 0.999 * OSC_PRERUN_TIME:
        raise BenchError(f"the oscillator pre-run stopped at {data['time'][-1] * 1e9:.1f} ns")
    state, figures = settled_oscillator(data)
    path.unlink()
    return state, figures


def latch_state(flop, high, vdd):
    """Initial conditions of a kit sky130_fd_sc_hd__dfrtp_1 holding high or low, master as if D were high."""
    low = 0.0
    return {
        f"{flop}.a_543_47#": low,
        f"{flop}.a_761_289#": vdd,
        f"{flop}.a_1108_47#": vdd if high else low,
        f"{flop}.a_1283_21#": low if high else vdd,
    }


def dll_line_state(vdd, dll="xtop.xdll"):
    """Initial conditions of the DLL line with the previous reference pulse in flight.

    The pulse's rising edge is past stage LINE_RISING_STAGE and its falling edge past
    LINE_FALLING_STAGE, so with the next reference edge LINE_REF_EDGE into the run the previous
    tap16 meets the next tap0 at the detector, to some tens of ps. The detector starts armed and
    clear. The flops are set through the kit cell's own node names.
    """
    netlist = (ROOT / "blocks/dll.spice").read_text()
    for flop, output in (("xarm", "armed"), ("xffast", "fast"), ("xfslow", "slow")):
        if not re.search(rf"^{flop} .* {output} sky130_fd_sc_hd__dfrtp_1\s*$", netlist, re.MULTILINE):
            raise BenchError(f"the DLL has no {flop} flip-flop driving {output}, which its start state sets")
    state = {}
    for stage in range(18):
        high = LINE_FALLING_STAGE < stage <= LINE_RISING_STAGE
        state[f"{dll}.d{stage}"] = vdd if high else 0.0
        if stage:
            state[f"{dll}.xs{stage}.mid"] = 0.0 if high else vdd
    state.update({f"{dll}.armed": vdd, f"{dll}.fast": 0.0, f"{dll}.slow": 0.0})
    state.update(latch_state(f"{dll}.xarm", True, vdd))
    state.update(latch_state(f"{dll}.xffast", False, vdd))
    state.update(latch_state(f"{dll}.xfslow", False, vdd))
    return state


# DLL line and pre-run
# Started at a control found on the line alone from rest with an ideal bias current, the DLL in
# the whole deck moved its control 6 to 26 mV over the lock run. It is therefore run first alone
# with its bias, the refbuf and the aux inverters on its taps, from its control with a pulse in
# flight, and every node of it at the end of that run starts the whole-deck runs. The control
# itself is found on the same circuit and step with vctl forced. From there vctl still moves as
# the bias nodes take up their kicks from the line edges: at ss it rose 1.4 mV over five cycles
# and was back by cycle 25, after which it moved 0.14 mV in 15 cycles, while 18 cycles left it
# 0.3 mV high. A 20 ps step settles 0.5 mV below a 10 ps one at tt, and costs less than half the
# time.
DLL_PRERUN_CYCLES = 28
DLL_STEP = 20e-12
DLL_PRERUN_SETTLED = 10
LINE_RISING_STAGE = 11
LINE_FALLING_STAGE = 3
LINE_REF_EDGE = 2.43e-9
# A line run measures the pulse launched by the first reference edge, up to 1.35 periods long.
LINE_RUN_TIME = LINE_REF_EDGE + 1.45 * REF_PERIOD
LINE_ROUNDS = 4
LINE_RETREAT = 0.1


def dll_circuit(vdd):
    """The DLL with its bias, the refbuf and the aux inverters on its taps."""
    taps = " ".join(f"tap{k}" for k in range(16))
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {LINE_REF_EDGE:.6g} {REF_EDGE} {REF_EDGE} 4.7n 10n)",
        "rref ref_src ref 50",
        "rdll_start vdd dll_start 1k",
        "xbias vdd 0 vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias",
        "xrefbuf ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd 0 refbuf",
        f"xdll dll_ref dll_start {taps} ib_dll vdd 0 dll",
        "* refbuf loads: the sspd switch gates, the logic clock pins and the pump gates, estimated",
        "ctrk_p trk_p 0 150f",
        "ctrk_n trk_n 0 150f",
        "cclk clk 0 30f",
        "cpump pump_en 0 20f",
        "* aux loads on the taps: a tri-state inverter each onto one bus, tap0 selected, and the",
        "* evaluation select on tap8",
        "xmux0 tap0 vdd 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2",
    ]
    lines += [f"xmux{k} tap{k} 0 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2" for k in range(1, 16)]
    lines += [
        "cbus bus 0 60f",
        "xevsel tap8 0 vdd 0 0 vdd vdd evsel sky130_fd_sc_hd__mux2_1",
    ]
    return lines


def line_deck(header, netlist, vdd, control):
    lines = [deck_head("leanlock loop bench: DLL line at a forced control", header, netlist)]
    lines += dll_circuit(vdd)
    lines += [
        "* vctl forced, so the line is measured at one control voltage",
        f"vforce xdll.vctl 0 {control:.5f}",
    ]
    lines += start_state(dll_line_state(vdd, "xdll"), hold=True)
    lines += [
        ".control",
        "set num_threads=1",
        "save v(tap0) v(xdll.tap16)",
        f"tran {DLL_STEP:.4g} {LINE_RUN_TIME:.6g} 0 {DLL_STEP:.4g}",
        "write line.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def line_edges(data, vdd):
    """Line delay and tap0's delay after the reference edge, of the pulse the first edge launches.

    A line longer than the run shows no tap16 edge and reads as infinitely long.
    """
    time = data["time"]
    if time[-1] < 0.999 * LINE_RUN_TIME:
        raise BenchError(f"the DLL line run stopped at {time[-1] * 1e9:.2f} ns")
    tap0 = crossings.crossings(time, data["v(tap0)"], level=0.5 * vdd, edge="rising")
    tap0 = tap0[tap0 > LINE_REF_EDGE]
    if not len(tap0):
        raise BenchError("the DLL line run shows no tap0 edge after the reference edge")
    # the pulse in flight at the start leaves tap16 about when the launched one reaches tap0
    tap16 = crossings.crossings(time, data["v(xdll.tap16)"], level=0.5 * vdd, edge="rising")
    tap16 = tap16[tap16 > tap0[0] + 0.5 * REF_PERIOD]
    line = float(tap16[0] - tap0[0]) if len(tap16) else math.inf
    return line, float(tap0[0] - LINE_REF_EDGE)


def line_delay(work, header, netlist, vdd, control):
    deck = work / "line.sp"
    deck.write_text(line_deck(header, netlist, vdd, control))
    run_ngspice(deck, work / "line.log", 1200)
    path = work / "line.raw"
    found = line_edges(raw.read(path), vdd)
    path.unlink()
    return found


def control_step(control, pair):
    """Where the straight line through a pair of line runs meets one reference period, and its slopes.

    pair holds (line, tap0) at control and at control + TAP0_STEP. Returns the control, the line's
    and tap0's slopes, and whether the control lies within a step of the pair.
    """
    (line, tap0), (line_up, tap0_up) = pair
    if not (math.isfinite(line) and math.isfinite(line_up)):
        return control - LINE_RETREAT, None, None, False
    line_slope = (line_up - line) / TAP0_STEP
    if not line_slope > 0:
        raise BenchError(f"the DLL line does not lengthen with its control about {control:.3f} V")
    found = control + (REF_PERIOD - line) / line_slope
    inside = control - TAP0_STEP <= found <= control + 2 * TAP0_STEP
    return found, line_slope, (tap0_up - tap0) / TAP0_STEP, inside


def find_dll_control(work, header, netlist, vdd):
    """vctl for a line of one reference period, and how the line and tap0 move with it.

    Each round measures the line at a control and TAP0_STEP above it, and moves to where the
    straight line through the two meets one period, until that lies within a step of the pair.
    """
    control = 0.5 * vdd
    for _ in range(LINE_ROUNDS):
        pair = [line_delay(work, header, netlist, vdd, value) for value in (control, control + TAP0_STEP)]
        found, line_slope, tap0_slope, inside = control_step(control, pair)
        if inside:
            return {"control": found, "tap0_slope": tap0_slope, "line_slope": line_slope}
        control = min(max(found, 0.0), vdd - TAP0_STEP)
    raise BenchError(f"the DLL line search did not close on one reference period in {LINE_ROUNDS} rounds, "
                     f"last at {control:.4f} V")


def dll_prerun_deck(header, netlist, vdd, control, cycles):
    # only the cycles that are read are stored
    kept_from = max(cycles - DLL_PRERUN_SETTLED - 2, 0) * REF_PERIOD
    lines = [deck_head("leanlock loop bench: DLL pre-run with its bias and tap loads", header, netlist)]
    lines += dll_circuit(vdd)
    lines += start_state({"xdll.vctl": control, **dll_line_state(vdd, "xdll")}, hold=True)
    lines += [
        ".control",
        "set num_threads=1",
        "save all",
        f"tran {DLL_STEP:.4g} {cycles * REF_PERIOD + LINE_REF_EDGE:.6g} {kept_from:.6g} {DLL_STEP:.4g}",
        "write dll_prerun.raw",
        "rusage totiter tranpoints time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dll_prerun(work, header, netlist, vdd, control, cycles=DLL_PRERUN_CYCLES):
    """The DLL run alone from the line runs' control, and its node voltages after its last cycle."""
    deck = work / "dll_prerun.sp"
    deck.write_text(dll_prerun_deck(header, netlist, vdd, control, cycles))
    run_ngspice(deck, work / "dll_prerun.log", 3600)
    path = work / "dll_prerun.raw"
    data = raw.read(path)
    time = data["time"]
    end = cycles * REF_PERIOD
    if time[-1] < end + 0.999 * LINE_REF_EDGE:
        raise BenchError(f"the DLL pre-run stopped at {time[-1] * 1e9:.1f} ns")

    # save all writes bare node names
    data = {name[2:-1] if name.startswith("v(") else name: values for name, values in data.items()}
    tap0 = crossings.crossings(time, data["tap0"], level=0.5 * vdd, edge="rising")
    tap16 = crossings.crossings(time, data["xdll.tap16"], level=0.5 * vdd, edge="rising")
    errors = [t16 - tap0[np.argmin(np.abs(tap0 - t16))] for t16 in tap16 if t16 > tap0[0] + 0.5 * REF_PERIOD]
    if len(errors) < DLL_PRERUN_SETTLED:
        raise BenchError(f"the DLL pre-run holds {len(errors)} line errors")
    vctl = data["xdll.vctl"]
    settled = tap0[-DLL_PRERUN_SETTLED - 1]
    # every node of the DLL, and the taps and bias between it and its loads, about the end
    window = time >= end
    names = [name for name in data if not name.endswith("#branch") and not name.startswith("i(")
             and (name.startswith("xdll.") or re.fullmatch(r"tap\d+|ib_dll", name))]
    nodes = {name: data[name][window] for name in names}
    result = {"time": time[window], "nodes": nodes, "end": end, "control": control,
              "line_errors": errors[-DLL_PRERUN_SETTLED:],
              "vctl_moved": float(vctl[-1] - np.interp(settled, time, vctl)), "vctl": float(vctl[-1])}
    path.unlink()
    return result


def dll_settled_state(prerun, ref_delay):
    """The pre-run's DLL nodes at the instant that stands ref_delay before its last reference edge."""
    instant = prerun["end"] + LINE_REF_EDGE - ref_delay
    if not prerun["time"][0] <= instant <= prerun["time"][-1]:
        raise BenchError(f"a reference delay of {ref_delay * 1e9:.3f} ns falls outside the DLL pre-run's end")
    return {f"xtop.{name}": float(np.interp(instant, prerun["time"], values))
            for name, values in prerun["nodes"].items()}


# loop decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_wave(level_of_cycle, cycles, vdd):
    """A logic input that changes half a reference cycle before the sampling edge."""
    points = [(0, 0)]
    level = 0
    for cycle in range(cycles):
        new = vdd if level_of_cycle(cycle) else 0
        if new != level:
            t = (cycle + 0.5) * REF_PERIOD
            points += [(t, level), (t + 0.2e-9, new)]
            level = new
    return pwl(points)


def register_sources(writes, read_address, reset_cycles, cycles, vdd):
    """Reset, then register writes as (cycle, address, data); the address rests on read_address otherwise."""
    by_cycle = {cycle: (address, data) for cycle, address, data in writes}

    def address_at(cycle):
        return by_cycle.get(cycle, (read_address, 0))[0]

    def data_at(cycle):
        return by_cycle.get(cycle, (read_address, 0))[1]

    lines = [f"vrst rst_src 0 {logic_wave(lambda c: c >= reset_cycles, cycles, vdd)}",
             "rrst rst_src rst_n 1k",
             f"vwe we_src 0 {logic_wave(lambda c: c in by_cycle, cycles, vdd)}",
             "rwe we_src reg_we 1k"]
    for bit in range(3):
        wave = logic_wave(lambda c, b=bit: (address_at(c) >> b) & 1, cycles, vdd)
        lines += [f"vaddr{bit} addr{bit}_src 0 {wave}", f"raddr{bit} addr{bit}_src reg_addr{bit} 1k"]
    for bit in range(8):
        wave = logic_wave(lambda c, b=bit: (data_at(c) >> b) & 1, cycles, vdd)
        lines += [f"vwdata{bit} wdata{bit}_src 0 {wave}", f"rwdata{bit} wdata{bit}_src reg_wdata{bit} 1k"]
    return lines


def loop_deck(title, header, netlist, includes, top, vdd, ref_delay, registers, initial, cycles, step, save,
              logic=None, hold=False):
    """A deck around the top level `top`; logic is the compiled RTL for d_cosim, if the top holds it.

    hold sets the start voltages through switched sources rather than .ic (see start_state).
    """
    lines = [deck_head(title, header, netlist, includes)]
    if logic is not None:
        lines.append(f".model leanlock_logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=300p")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vsupply_aux vdd_aux 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {REF_EDGE} {REF_EDGE} 4.7n 10n)",
        "rref ref_src ref 50",
    ]
    lines += registers
    lines += [
        "xtop vdd vdd_aux 0 ref rst_n reg_addr2 reg_addr1 reg_addr0",
        "+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we",
        "+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0",
        f"+ ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 locked cal_done cal_fail coil_p coil_n {top}",
        "xcoil coil_p coil_n 0 coil",
        "* output pins and their wires, estimated",
    ]
    lines += [f"c{name} {name} 0 20f" for name in
              ("locked", "cal_done", "cal_fail") + tuple(f"reg_rdata{b}" for b in range(8))]
    lines += start_state(initial, hold)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran {step:.4g} {cycles * REF_PERIOD:.6g} 0 {step:.4g}",
        "write loop.raw",
        "rusage totiter traniter tranpoints trancuts time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def idle_registers(vdd):
    """Register port held idle (reset released, no writes) for a top level without the logic."""
    return register_sources([], ADDR_HARMONIC, 0, 1, vdd)


# what the probes and the transistor run read
PROBE_SAVE = ["v(xtop.hold_p)", "v(xtop.hold_n)", "v(xtop.trk_n)", "v(xtop.tap0)", "v(xtop.xdll.tap16)",
              "v(xtop.vctrl)", "v(xtop.vc1)", "v(xtop.xdll.vctl)", "v(coil_p)", "v(coil_n)"]
RUN_SAVE = ["v(ref)", "v(coil_p)", "v(coil_n)", "v(ck_t)", "v(ck_c)", "v(dqs_0)", "v(dqs_90)", "v(dqs_180)",
            "v(dqs_270)", "v(xtop.trk_n)", "v(xtop.hold_p)", "v(xtop.hold_n)", "v(xtop.vctrl)", "v(xtop.xdll.vctl)",
            "v(vdd)", "i(vsupply)", "i(vsupply_aux)"]


def without_instance(lines, name):
    """Lines of a netlist without the instance `name` and its continuation lines, and that instance's nodes."""
    kept, nodes, inside = [], None, False
    for line in lines:
        if line.split()[:1] == [name]:
            inside, nodes = True, line.split()[1:]
            continue
        if inside and line.startswith("+"):
            nodes += line[1:].split()
            continue
        inside = False
        kept.append(line)
    if nodes is None:
        raise BenchError(f"the top level holds no instance {name}")
    return kept, nodes[:-1]


def transistor_top(work, code, vdd):
    """The top level with the logic's lock-state outputs held by the bench in place of the logic.

    The logic's registers reset to their own start code and wait for the DLL, so a run of a
    dozen cycles cannot start in lock through it. The held levels still reach the blocks
    through the top level's own kit buffers.
    """
    kept = (ROOT / "blocks/leanlock.spice").read_text().splitlines()
    for name in ("aadc", "alogic", "adac"):
        kept, _ = without_instance(kept, name)
    levels = {f"band{bit}_l": (code >> bit) & 1 for bit in range(4)}
    levels.update({"step_l": 0, "arm_l": 0, "mode_l": 0, "ring_rst_l": 0, "sweep_l": 0, "preset_l": 0,
                   "gear_l": 0, "pol_l": 0, "dll_start_l": 1, "locked_l": 1, "cal_done_l": 1,
                   "cal_fail_l": 0})
    levels.update({f"reg_rdata{bit}_l": 0 for bit in range(8)})
    end = kept.index(".ends leanlock")
    held = ["* lock-state logic levels, held by the bench"]
    held += [f"vheld_{node} {node} vss {vdd if level else 0}" for node, level in levels.items()]
    kept[end:end] = held
    text = "\n".join(kept).replace(".subckt leanlock ", ".subckt leanlock_held ")
    text = text.replace(".ends leanlock", ".ends leanlock_held")
    path = work / "leanlock_held.spice"
    path.write_text(text + "\n")
    return path


# measurements

def value_at(data, name, t):
    index = min(int(np.searchsorted(data["time"], t)), len(data["time"]) - 1)
    return float(data[name][index])


def reference_edges(data, vdd):
    return crossings.crossings(data["time"], data["v(ref)"], level=0.5 * vdd, edge="rising")


def oscillator_edges(data, positive, negative):
    return crossings.crossings(data["time"], data[positive] - data[negative], edge="rising")


def checked_window(name, edges, ref_edges, per_cycle):
    window = wander.lock_window(edges, ref_edges, ratio=RATIO, cycles=WANDER_CYCLES)
    # An output at a sub-multiple reads as locked, so the count is checked too. A crossing that
    # sits on a reference edge may fall on either side of it, hence one either way.
    if abs(window["crossings"] - per_cycle * WANDER_CYCLES) > 1:
        raise BenchError(f"{name} has {window['crossings']} rising crossings in the last {WANDER_CYCLES} "
                         f"reference cycles, expected {per_cycle * WANDER_CYCLES}")
    return window


def samples(data, vdd, end):
    """Every main sample after the first cycle: hold time, held voltage, tracked phase and a first estimate.

    The hold is read 3 ns after trk_n rises, inside the hold and before the next track. The
    estimate reads the phase from the held voltage as if it held the whole tracked swing; the
    held swing is smaller (about 0.78 of it at tt), so the estimate is low away from zero.
    """
    time = data["time"]
    tracked = data["v(xtop.hold_p)"] - data["v(xtop.hold_n)"]
    holds = crossings.crossings(time, data["v(xtop.trk_n)"], level=0.5 * vdd, edge="rising")
    found = []
    for hold in holds[(holds > FIRST_EDGE + 0.5 * REF_PERIOD) & (holds + 3e-9 < end)]:
        value = float(np.interp(hold + 3e-9, time, tracked))
        phase, amplitude = wander.tracked_phase(time, tracked, hold, TARGET_HZ)
        estimate = wander.sample_phase(time, tracked, hold, value, TARGET_HZ, lag=SAMPLE_LAG)[0]
        found.append({"time": float(hold), "held": value, "tracked": phase, "amplitude": amplitude,
                      "estimate": estimate})
    if not found:
        raise BenchError("no main sample found in the run")
    return found


def circular_mean(degrees):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees))))))


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def with_lag(found, lag):
    """Each sample's phase from the held zero, given the tracked phase at which the sampler holds zero."""
    for sample in found:
        sample["phase"] = wrap(sample["tracked"] - lag)
    return found


def sampler_lag(found):
    """The tracked phase that holds zero, fitted over samples at different phases."""
    gain, lag = wander.hold_response([s["tracked"] for s in found], [s["held"] for s in found])
    return gain, lag


def drift_correction(data, vctrl, gain, t):
    """Phase in degrees that the oscillator gained by t against one running at vctrl all along."""
    time = data["time"]
    inside = time <= t
    excess = data["v(xtop.vctrl)"][inside] - vctrl
    return 360.0 * gain * float(np.trapezoid(excess, time[inside]))


def time_mean(data, name, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def vctrl_kick(data):
    """How far the tank's start lifts vctrl over vc1: the largest 1 ns mean in the first 8 ns.

    The kick takes under 1 ns at tt and about 4 ns at ff, where the tank starts slower.
    """
    time = data["time"]
    difference = data["v(xtop.vctrl)"] - data["v(xtop.vc1)"]
    means = []
    for start in np.arange(0.0, 7e-9, 0.25e-9):
        inside = (time >= start) & (time <= start + 1e-9)
        means.append(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return float(max(means) - difference[0])


def start_kicks(data, vdd, dll):
    """What the first nanoseconds of a run add to vctrl and to the DLL's vctl, and where the DLL would lock.

    The tank's start moves charge from its varactors onto vctrl, which then stays for many
    cycles. The DLL starts from its pre-run, and the line's own error in the run, tap16 against
    the next tap0, gives the control at which it holds still in the whole deck.
    """
    time = data["time"]
    tap0 = crossings.crossings(time, data["v(xtop.tap0)"], level=0.5 * vdd, edge="rising")
    tap16 = crossings.crossings(time, data["v(xtop.xdll.tap16)"], level=0.5 * vdd, edge="rising")
    if len(tap0) < 3 or len(tap16) < 2:
        raise BenchError("the probe run holds too few tap0 and tap16 edges")
    vctrl = vctrl_kick(data)
    kicked = value_at(data, "v(xtop.xdll.vctl)", tap0[1] - 0.5e-9)
    # the DLL starts with a pulse in flight, whose tap16 edge comes before the first tap0
    errors = [t16 - tap0[np.argmin(np.abs(tap0 - t16))] for t16 in tap16 if t16 > tap0[0] + 0.5 * REF_PERIOD]
    if not errors:
        raise BenchError("the probe run holds no tap16 edge with a tap0 edge after it")
    line_error = float(np.mean(errors))
    held = time_mean(data, "v(xtop.xdll.vctl)", tap0[1], tap0[-1])
    return {"vctrl": vctrl, "dll": kicked - dll["control"], "tap0": float(tap0[0]), "line_error": line_error,
            "dll_lock": held - line_error / dll["line_slope"], "dll_held": held}


def place_start(data, vdd, gain, end, dll):
    """A first start that puts the samples near the held zero at 3.2 GHz: vctrl, DLL control and reference shift.

    The probe's phases are moved to what they would have been with vctrl trimmed to 3.2 GHz all
    along, and with the DLL at its lock rather than where the start left it.
    """
    found = samples(data, vdd, end)
    kicks = start_kicks(data, vdd, dll)
    # first estimate of 3.2 GHz from the probe's last cycle
    osc = oscillator_edges(data, "v(coil_p)", "v(coil_n)")
    osc = osc[(osc >= end - REF_PERIOD) & (osc <= end)]
    if len(osc) < RATIO - 2:
        raise BenchError(f"the probe run's last cycle holds {len(osc)} oscillator crossings")
    frequency = (len(osc) - 1) / (osc[-1] - osc[0])
    mean_vctrl = time_mean(data, "v(xtop.vctrl)", osc[0], osc[-1])
    vctrl = mean_vctrl + (TARGET_HZ - frequency) / gain
    hold_shift = dll["tap0_slope"] * (kicks["dll_lock"] - kicks["dll_held"])
    for sample in found:
        sample["moved"] = -drift_correction(data, vctrl, gain, sample["time"]) + 360.0 * hold_shift / OSC_PERIOD
    error = circular_mean([s["estimate"] + s["moved"] for s in found])
    shift = -error / 360.0 * OSC_PERIOD
    shift -= round(shift / OSC_PERIOD) * OSC_PERIOD
    pulse = kicks["tap0"] + shift
    return {"frequency": frequency, "mean_vctrl": mean_vctrl, "samples": found, "error_deg": error,
            "shift": shift, "kicks": kicks, "hold_shift": hold_shift,
            "initial": {"xtop.vctrl": vctrl - kicks["vctrl"], "xtop.vc1": vctrl,
                        "xtop.xdll.vctl": kicks["dll_lock"] - kicks["dll"] * pulse / kicks["tap0"]}}


def refine_start(first, second):
    """The sampler's lag from both probes' samples, and the further shift that puts the second probe's on the held zero."""
    found = first + second
    gain, lag = sampler_lag(found)
    error = circular_mean([wrap(s["tracked"] - lag) for s in second])
    shift = -error / 360.0 * OSC_PERIOD
    return {"gain": gain, "lag": lag, "error_deg": error, "shift": shift}


def lock_voltage(data, gain, end, cycles=LOCK_CYCLES):
    """Mean vctrl over the last `cycles` reference cycles, trimmed by the oscillator gain to 3.2 GHz.

    The span is a whole number of reference cycles, so it holds one pump pulse a cycle as in lock.
    """
    osc = oscillator_edges(data, "v(coil_p)", "v(coil_n)")
    osc = osc[(osc >= end - cycles * REF_PERIOD) & (osc <= end)]
    if len(osc) < cycles * RATIO - 2:
        raise BenchError(f"the last {cycles} cycles of the run hold {len(osc)} oscillator crossings")
    frequency = (len(osc) - 1) / (osc[-1] - osc[0])
    mean_vctrl = time_mean(data, "v(xtop.vctrl)", osc[0], osc[-1])
    return {"frequency": frequency, "mean_vctrl": mean_vctrl, "vctrl": mean_vctrl + (TARGET_HZ - frequency) / gain}


def lag_from_slope(found, held_slope):
    """The tracked phase that holds zero, from each sample's held voltage on a known held slope."""
    if not held_slope > 0:
        raise BenchError(f"the sampler runs' held slope of {held_slope * 1e3:.1f} mV/rad is not positive")
    lags = []
    for sample in found:
        if abs(sample["held"]) >= held_slope:
            raise BenchError(f"a probe sample held {sample['held'] * 1e3:.1f} mV, beyond the held slope of "
                             f"{held_slope * 1e3:.1f} mV/rad")
        lags.append(sample["tracked"] - float(np.degrees(np.arcsin(sample["held"] / held_slope))))
    return held_slope, circular_mean(lags)


def equilibrium_start(first, second, start_vc1, lock_vc1, gain, zero_v, held_slope=None):
    """The sampler's lag from both probes, and the further shift that puts the second probe's first
    sample where the pump nets zero charge, once vc1 starts at lock_vc1 in place of start_vc1.

    zero_v is the held voltage at which the pump's charge is zero. The oscillator runs faster by
    gain times the change of vc1 from the start, which moves the sample by that much phase.
    """
    # Both probes can start so near the held zero that their samples span too little phase to
    # fit the held gain and the lag together. The lag then comes from the sampler runs' held slope.
    try:
        held_gain, lag = sampler_lag(first + second)
    except ValueError as error:
        if held_slope is None or "span less" not in str(error):
            raise
        held_gain, lag = lag_from_slope(first + second, held_slope)
    if abs(zero_v) >= held_gain:
        raise BenchError(f"the pump's zero charge at {zero_v * 1e3:.1f} mV lies outside the held swing of "
                         f"{held_gain * 1e3:.0f} mV")
    zero_deg = float(np.degrees(np.arcsin(zero_v / held_gain)))
    sample = second[0]
    moved = 360.0 * gain * (lock_vc1 - start_vc1) * sample["time"]
    error = wrap(sample["tracked"] - lag + moved - zero_deg)
    return {"gain": held_gain, "lag": lag, "zero_deg": zero_deg, "moved": moved, "error_deg": error,
            "shift": -error / 360.0 * OSC_PERIOD}


def print_samples(found, run):
    for index, sample in enumerate(found, 1):
        phase = (f"{sample['phase']:6.1f} degrees from the held zero" if "phase" in sample
                 else f"tracked phase {sample['tracked']:6.1f} degrees")
        print(f"{run}: sample {index:2d} at {sample['time'] * 1e9:7.2f} ns, held {sample['held'] * 1e3:7.1f} mV, {phase}")


def measure_transistors(path, vdd, cycles, lag):
    data = raw.read(path)
    time = data["time"]
    end = cycles * REF_PERIOD
    if time[-1] < end * 0.999:
        raise BenchError(f"transistor run stopped at {time[-1] * 1e9:.1f} ns of {end * 1e9:.0f} ns")

    ref_edges = reference_edges(data, vdd)
    outputs = {
        "oscillator": (oscillator_edges(data, "v(coil_p)", "v(coil_n)"), RATIO),
        **{name: (crossings.crossings(time, data[f"v({name})"], level=0.5 * vdd, edge="rising"), RATIO // 2)
           for name in ("ck_t", "ck_c", "dqs_0", "dqs_90", "dqs_180", "dqs_270")},
    }
    figures = {}
    for name, (edges, per_cycle) in outputs.items():
        figures[f"wander_{name}_deg"] = checked_window(name, edges, ref_edges, per_cycle)["wander_deg"]
    figures["lock_wander_deg"] = max(figures.values())

    # oscillator periods in every reference cycle of the window
    osc_edges = outputs["oscillator"][0]
    counts = [int(np.sum((osc_edges >= a) & (osc_edges < b)))
              for a, b in zip(ref_edges[-WANDER_CYCLES - 1:-1], ref_edges[-WANDER_CYCLES:])]
    figures["cycle_count_min"] = min(counts)
    figures["cycle_count_max"] = max(counts)

    # every main sample, the first one being the start
    found = with_lag(samples(data, vdd, end), lag)
    print_samples(found, "transistor run")
    figures["start_error_deg"] = abs(found[0]["phase"])
    figures["held_peak_mv"] = max(abs(s["held"]) for s in found) * 1e3
    figures["held_outside_window"] = sum(abs(s["held"]) > WINDOW_V for s in found)

    start, stop = ref_edges[-WANDER_CYCLES - 1], ref_edges[-1]
    figures["vctrl_change_mv"] = (value_at(data, "v(xtop.vctrl)", stop) - value_at(data, "v(xtop.vctrl)", start)) * 1e3
    figures["dll_vctl_change_mv"] = (value_at(data, "v(xtop.xdll.vctl)", stop)
                                     - value_at(data, "v(xtop.xdll.vctl)", ref_edges[0])) * 1e3

    supply = power.average_power(time, data["v(vdd)"], data["i(vsupply)"], start, stop)
    supply_aux = power.average_power(time, data["v(vdd)"], data["i(vsupply_aux)"], start, stop)
    figures["power_mw"] = (supply + supply_aux) * 1e3
    figures["aux_power_mw"] = supply_aux * 1e3
    return figures


def print_figures(figures, run):
    print(f"figures of the {run}:")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def oscillator_run(work, header, netlist, vdd, corner):
    code, vctrl, freq, gain, _ = find_band(work, header, netlist, vdd)
    print(f"corner {corner}: code {code}, vctrl {vctrl:.4f} V gives {freq / 1e9:.5f} GHz, local gain "
          f"{gain / 1e6:.1f} MHz/V (oscillator run, transistors)")
    return code, vctrl, freq, gain


def dll_run(work, header, netlist, vdd):
    dll = find_dll_control(work, header, netlist, vdd)
    print(f"DLL control for one reference period: {dll['control']:.4f} V, where tap0 moves "
          f"{dll['tap0_slope'] * 1e9:.2f} ps/mV and the line {dll['line_slope'] * 1e9:.1f} ps/mV "
          "(DLL line runs at a forced control with the pre-run's bias and tap loads, transistors)")
    prerun = dll_prerun(work, header, netlist, vdd, dll["control"])
    print(f"DLL pre-run: vctl ends at {prerun['vctl']:.4f} V and moved {prerun['vctl_moved'] * 1e3:+.2f} mV over "
          f"its last {DLL_PRERUN_SETTLED} cycles; line errors there "
          + ", ".join(f"{error * 1e12:+.1f}" for error in prerun["line_errors"])
          + f" ps (DLL, bias and refbuf on transistors, {DLL_PRERUN_CYCLES} cycles)")
    dll["prerun"] = prerun
    dll["control"] = prerun["vctl"]
    return dll


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    top_cells = kit_cells(work, TOP_KIT_CELLS)

    code, vctrl, freq, gain = oscillator_run(work, header, netlist, vdd, corner)
    dll = dll_run(work, header, netlist, vdd)
    settled, osc = oscillator_prerun(work, header, netlist, vdd, code, vctrl)
    print(f"oscillator pre-run: {osc['frequency'] / 1e9:.5f} GHz at {vctrl:.4f} V after "
          f"{OSC_PRERUN_TIME * 1e9:.0f} ns, {osc['amplitude']:.3f} V across the coil, "
          f"{osc['coil_drop'] * 1e3:.1f} mV peak on its series resistor (oscillator and bias on transistors)")

    # pump's zero charge, from the sampler runs of the step comparison
    import step
    walks = step.sampler_walks(work, header, netlist, vdd, freq, gain, vctrl)
    zero_v = walks["sampler"]["zero_charge_v"]

    top = transistor_top(work, code, vdd)
    initial = {"xtop.vctrl": vctrl, "xtop.vc1": vctrl, "xtop.xdivider.latch1_p": 1.6, "xtop.xdivider.latch1_n": 1.5}
    initial.update(settled)
    initial.update(dll_settled_state(dll["prerun"], FIRST_EDGE))

    # first probe: the deck's own frequency, its start kicks and roughly where its samples fall
    def probe(name, title, ref_delay, cycles):
        deck = work / f"{name}.sp"
        deck.write_text(loop_deck(title, header, netlist, [top, top_cells], "leanlock_held", vdd, ref_delay,
                                  idle_registers(vdd), initial, cycles, OSC_STEP, PROBE_SAVE, hold=True))
        run_ngspice(deck, work / f"{name}.log", 3600)
        (work / "loop.raw").rename(work / f"{name}.raw")
        data = raw.read(work / f"{name}.raw")
        if data["time"][-1] < cycles * REF_PERIOD * 0.999:
            raise BenchError(f"{name} run stopped at {data['time'][-1] * 1e9:.1f} ns")
        return data

    data = probe("probe", "leanlock loop bench: first transistor probe of the start", FIRST_EDGE, PROBE_CYCLES)
    first = place_start(data, vdd, gain, PROBE_CYCLES * REF_PERIOD, dll)
    print_samples(first["samples"], "first probe run")
    kicks = first["kicks"]
    print(f"first probe run: {first['frequency'] / 1e9:.5f} GHz at a mean vctrl of {first['mean_vctrl']:.4f} V in "
          f"its last cycle; the start kicks vctrl by {kicks['vctrl'] * 1e3:.1f} mV and the DLL's vctl by "
          f"{kicks['dll'] * 1e3:.1f} mV; the line is {kicks['line_error'] * 1e12:.1f} ps long at "
          f"{kicks['dll_held']:.4f} V, so the DLL holds still at {kicks['dll_lock']:.4f} V, which moves the hold by "
          f"{first['hold_shift'] * 1e12:.1f} ps (transistors)")
    print(f"first probe run: samples about {first['error_deg']:.1f} degrees from the held zero, so the reference "
          f"moves {first['shift'] * 1e12:.1f} ps and the start is "
          + ", ".join(f"{node} {value:.4f} V" for node, value in first["initial"].items()))

    # second probe from that start: with the first, it gives the sampler's lag, and near lock the
    # control voltage of 3.2 GHz
    # The DLL starts from its pre-run at every reference delay, never from the probe's estimate.
    first["initial"].pop("xtop.xdll.vctl")
    initial.update(first["initial"])
    ref_delay = FIRST_EDGE + first["shift"]
    initial.update(dll_settled_state(dll["prerun"], ref_delay))
    data = probe("probe2", "leanlock loop bench: second transistor probe of the start", ref_delay,
                 SECOND_PROBE_CYCLES)
    second = samples(data, vdd, SECOND_PROBE_CYCLES * REF_PERIOD)
    print_samples(second, "second probe run")
    lock = lock_voltage(data, gain, SECOND_PROBE_CYCLES * REF_PERIOD)
    start_vc1 = initial["xtop.vc1"]
    refined = equilibrium_start(first["samples"], second, start_vc1, lock["vctrl"], gain, zero_v,
                                walks["sampler"]["held_slope_v"])
    ref_delay += refined["shift"]
    initial.update(dll_settled_state(dll["prerun"], ref_delay))
    initial.update({"xtop.vctrl": lock["vctrl"] - kicks["vctrl"], "xtop.vc1": lock["vctrl"]})
    span = f"{LOCK_CYCLES} reference cycles" if LOCK_CYCLES > 1 else "reference cycle"
    print(f"second probe run: {lock['frequency'] / 1e9:.5f} GHz at a mean vctrl of {lock['mean_vctrl']:.4f} V over "
          f"its last {span}, so vc1 starts at {lock['vctrl']:.4f} V in place of {start_vc1:.4f} V, which moves its "
          f"first sample by {refined['moved']:.1f} degrees (transistors)")
    print(f"probe runs: the sampler holds zero at a tracked phase of {refined['lag']:.1f} degrees with a held "
          f"gain of {refined['gain'] * 1e3:.0f} mV; the pump nets zero charge at {zero_v * 1e3:.1f} mV held, "
          f"{refined['zero_deg']:.1f} degrees from the held zero; the second probe's first sample falls "
          f"{refined['error_deg']:.1f} degrees from there, so the reference moves {refined['shift'] * 1e12:.1f} ps "
          "more (transistors)")

    deck = work / "transistors.sp"
    deck.write_text(loop_deck("leanlock loop bench: transistor run started at the loop's equilibrium", header,
                              netlist, [top, top_cells], "leanlock_held", vdd, ref_delay, idle_registers(vdd),
                              initial, TRANSISTOR_CYCLES, OSC_STEP, RUN_SAVE, hold=True))
    run_ngspice(deck, work / "transistors.log", 3 * 3600)
    (work / "loop.raw").rename(work / "transistors.raw")
    figures = measure_transistors(work / "transistors.raw", vdd, TRANSISTOR_CYCLES, refined["lag"])

    # reference phase step against the model
    step_figures = step.step_comparison(work, header, netlist, vdd, freq, gain, vctrl, walks)
    figures["loop_cpu_s"] = cpu_seconds()
    print_figures(figures, f"transistor run, the whole deck on transistors for {TRANSISTOR_CYCLES} reference cycles")
    print_figures(step_figures, "reference step run, behavioural oscillator and divider, refbuf, sspd, lpf and bias "
                                "on transistors, DLL taps from bench sources")


if __name__ == "__main__":
    # benches/step.py imports this module by name, and must see the same BenchError
    sys.modules["loop"] = sys.modules[__name__]
    try:
        main()
    except (BenchError, raw.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
