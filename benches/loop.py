#!/usr/bin/env python3
"""Loop bench in its two-run form: settling with a fitted behavioural oscillator, then cycles on transistors."""

import math
import os
import pathlib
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
SETTLE_STEP = OSC_PERIOD / 25
CODES = range(16)
BISECTIONS = 7

# settling run, in reference cycles
RESET_CYCLES = 3
SETTLE_CYCLES = int(os.environ.get("LEANLOCK_SETTLE_CYCLES", 260))
START_ERROR_DEG = 60.0

# transistor run
TRANSISTOR_CYCLES = 12
WANDER_CYCLES = 10
TRANSISTOR_ERROR_DEG = 5.0
PROBE_CYCLES = 4
# held swing over buffer swing at 3.2 GHz, from the detector bench (0.23 V/rad of 0.3 V)
TRACK_GAIN = 0.78

ADDR_WARM_START = 6
ADDR_HARMONIC = 7
TOP_KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]
FATAL = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "singular matrix",
         "measure failed", "no such vector")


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
    lines += [".options method=trap klu", ""]
    return "\n".join(lines)


# oscillator alone

def vco_deck(header, netlist, points, vdd):
    """One ngspice run that measures the oscillator at each (code, vctrl) point."""
    lines = [deck_head("leanlock loop bench: oscillator search", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "* the bias cell's own current, which moves the oscillator by several MHz against an ideal 20 uA",
        "xbias vdd 0 vdd ib_sspd ib ib_dll ib_aux ib_div vpreset bias",
        "* other blocks' bias diodes, estimated",
        "rib_sspd ib_sspd 0 40k",
        "rib_dll ib_dll 0 40k",
        "rib_aux ib_aux 0 40k",
        "rib_div ib_div 0 40k",
        "rctrl vctrl_src vctrl 1k",
        "vctrl vctrl_src 0 0.9",
    ]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += [
        "xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ib vdd 0 vco",
        "xcoil coil_p coil_n 0 coil",
        "* sampler and divider loads, estimated",
        "cbuf_p vbuf_p 0 155f",
        "cbuf_n vbuf_n 0 155f",
        "cdiv_p vdiv_p 0 55f",
        "cdiv_n vdiv_n 0 55f",
        ".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8",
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


def find_band(work, header, netlist, vdd):
    """Code whose middle control voltage is nearest 3.2 GHz, then vctrl for 3.2 GHz by bisection."""
    sweep = [(code, 0.9) for code in CODES]
    deck = work / "vco_search.sp"
    deck.write_text(vco_deck(header, netlist, sweep, vdd))
    run_ngspice(deck, work / "vco_search.log", 1200)
    points = read_points(work / "vco_points.dat", len(sweep))
    code = min(points, key=lambda row: abs(row[2] - TARGET_HZ))[0]

    # the tuning curve bends hard near 0.9 V, so bisect rather than use a secant
    low = (0.35, measure_point(work, header, netlist, vdd, code, 0.35)[0])
    high = (1.45, measure_point(work, header, netlist, vdd, code, 1.45)[0])
    if not low[1] < TARGET_HZ < high[1]:
        raise BenchError(f"code {code} spans {low[1] / 1e9:.4f} to {high[1] / 1e9:.4f} GHz, "
                         "which misses 3.2 GHz")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low[0] + high[0])
        freq = measure_point(work, header, netlist, vdd, code, middle)[0]
        if freq < TARGET_HZ:
            low = (middle, freq)
        else:
            high = (middle, freq)
    gain = (high[1] - low[1]) / (high[0] - low[0])
    vctrl = low[0] + (TARGET_HZ - low[1]) / gain
    freq, crossing = measure_point(work, header, netlist, vdd, code, vctrl)
    return code, vctrl, freq, gain, crossing


# sampling instant

def sample_delay(work, header, netlist, vdd):
    """Reference edge to the end of track, from refbuf alone with taps from the ideal DLL timing."""
    lines = [deck_head("leanlock loop bench: sampling instant", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} 2n {REF_EDGE} {REF_EDGE} 4.7n 10n)",
        "rref ref_src ref 50",
    ]
    for tap in (2, 4, 12):
        delay = 2e-9 + REF_EDGE / 2 + tap * REF_PERIOD / 16 - 30e-12
        lines += [f"vtap{tap} tap{tap}_src 0 pulse(0 {{vdd}} {delay:.4g} 60p 60p 4.94n 10n)",
                  f"rtap{tap} tap{tap}_src tap{tap} 200"]
    lines += [
        "xrefbuf ref tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd 0 refbuf",
        "* track switch, pump and flip-flop clock loads, estimated",
        "ctrk_p trk_p 0 40f",
        "ctrk_n trk_n 0 40f",
        "cpump pump_en 0 20f",
        "cclk clk 0 30f",
        "cdll dll_ref 0 20f",
        ".control",
        "set num_threads=1",
        "tran 5p 35n",
        f"meas tran t_ref when v(ref)={vdd / 2} rise=1 td=21n",
        f"meas tran t_hold when v(trk_p)={vdd / 2} fall=1 td=21n",
        "let delay = t_hold - t_ref",
        "echo $&delay > sample_delay.dat",
        ".endc",
        ".end",
        "",
    ]
    deck = work / "sample_delay.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / "sample_delay.log", 600)
    value = float((work / "sample_delay.dat").read_text().split()[0])
    if not 0 < value < 2e-9:
        raise BenchError(f"reference to hold delay {value} s is outside 0 to 2 ns")
    return value


# DLL control voltage

def line_delay(work, header, netlist, vdd, control):
    """Sixteen-stage line delay with the detector idle (dll_start low holds vctl where it is put)."""
    lines = [deck_head("leanlock loop bench: DLL line at a fixed control", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "ibias vdd ib 20u",
        f"vref ref_src 0 pulse(0 {{vdd}} 2n 0.1n 0.1n 4.9n 10n)",
        "rref ref_src dll_ref 50",
        "xdll dll_ref 0 " + " ".join(f"tap{k}" for k in range(16)) + " ib vdd 0 dll",
        "* multiplexer, comparator and refbuf loads on the taps, estimated",
    ]
    lines += [f"ctap{k} tap{k} 0 10f" for k in range(16)]
    lines += [
        f".ic v(xdll.vctl)={control:.5f}",
        ".control",
        "set num_threads=1",
        "tran 5p 20n 0 5p",
        f"meas tran t_first when v(tap0)={vdd / 2} rise=1",
        "* a line longer than the run keeps this value, which reads as too long",
        "let t_last = 1",
        f"meas tran t_last when v(xdll.tap16)={vdd / 2} rise=1",
        "let line = t_last - t_first",
        "echo $&line > line_delay.dat",
        ".endc",
        ".end",
        "",
    ]
    deck = work / "line_delay.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / "line_delay.log", 600, may_fail=("t_last",))
    return float((work / "line_delay.dat").read_text().split()[0])


def find_dll_control(work, header, netlist, vdd):
    """vctl for a line of one reference period, by bisection limited by count."""
    low, high = 0.0, vdd
    for _ in range(BISECTIONS + 1):
        middle = 0.5 * (low + high)
        if line_delay(work, header, netlist, vdd, middle) < REF_PERIOD:
            low = middle
        else:
            high = middle
    control = 0.5 * (low + high)
    delay = line_delay(work, header, netlist, vdd, control)
    if abs(delay - REF_PERIOD) > 0.01 * REF_PERIOD:
        raise BenchError(f"the DLL line spans no reference period: {delay * 1e9:.3f} ns at vctl {control:.3f} V")
    return control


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


def register_sources(writes, read_address, cycles, vdd):
    """Register writes as (cycle, address, data); the address rests on read_address otherwise."""
    by_cycle = {cycle: (address, data) for cycle, address, data in writes}

    def address_at(cycle):
        return by_cycle.get(cycle, (read_address, 0))[0]

    def data_at(cycle):
        return by_cycle.get(cycle, (read_address, 0))[1]

    lines = [f"vrst rst_src 0 {logic_wave(lambda c: c >= RESET_CYCLES, cycles, vdd)}",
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


def loop_deck(title, header, netlist, includes, top, vdd, ref_delay, writes, initial, cycles, step, save):
    """A deck around the top level `top` (leanlock, or the settling run's leanlock_settle)."""
    lines = [deck_head(title, header, netlist, includes)]
    if (ROOT / f"build/rtl/{top}.vvp").exists():
        lines.append(f".model {top}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT}/build/rtl/{top}.vvp\"] "
                     "delay=300p")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vsupply_aux vdd_aux 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {REF_EDGE} {REF_EDGE} 4.7n 10n)",
        "rref ref_src ref 50",
    ]
    lines += register_sources(writes, ADDR_HARMONIC, cycles, vdd)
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
    lines += [".ic " + " ".join(f"v({node})={value:.5g}" for node, value in initial.items())]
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


COMMON_SAVE = [
    "v(ref)", "v(xtop.vbuf_p)", "v(xtop.vbuf_n)", "v(xtop.vdiv_p)", "v(xtop.vdiv_n)", "v(xtop.vctrl)",
    "v(xtop.vc1)", "v(coil_p)", "v(coil_n)",
    "v(xtop.hold_p)", "v(xtop.hold_n)", "v(xtop.pump_en)", "v(locked)", "v(cal_done)", "v(cal_fail)",
    "v(xtop.mode_a)", "v(xtop.step_a)", "v(xtop.arm_a)", "v(xtop.hi)", "v(xtop.lo)", "v(xtop.gear_a)",
    "v(xtop.ring_rst_a)", "v(reg_rdata7)", "v(reg_rdata3)", "v(reg_rdata2)", "v(reg_rdata1)", "v(reg_rdata0)",
]
OUTPUT_SAVE = ["v(xtop.xdll.vctl)", "v(ck_t)", "v(ck_c)", "v(dqs_0)", "v(dqs_90)", "v(dqs_180)", "v(dqs_270)",
               "i(vsupply)", "i(vsupply_aux)", "v(vdd)"]


def transistor_top(work, code, vdd):
    """The top level with the logic's lock-state outputs held by the bench in place of the logic.

    The logic's registers reset to their own start code and wait 32 cycles for the DLL, so a run
    of a dozen cycles cannot start in lock through it. The held levels still reach the blocks
    through the top level's own kit buffers.
    """
    text = (ROOT / "blocks/leanlock.spice").read_text().splitlines()
    kept, skipping = [], False
    for line in text:
        if line.startswith(("aadc ", "alogic ", "adac ")):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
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

def digital(wave, vdd):
    return wave > 0.5 * vdd


def value_at(data, name, t):
    index = min(int(np.searchsorted(data["time"], t)), len(data["time"]) - 1)
    return float(data[name][index])


def first_high(data, name, vdd):
    high = np.flatnonzero(data[name] > 0.5 * vdd)
    return data["time"][high[0]] if len(high) else None


def tap_reads(data, vdd):
    """Each aux read: when arm falls in aux mode, and the window code the logic captured before it."""
    time = data["time"]
    mode = digital(data["v(xtop.mode_a)"], vdd)
    arm = digital(data["v(xtop.arm_a)"], vdd)
    hi = digital(data["v(xtop.hi)"], vdd)
    lo = digital(data["v(xtop.lo)"], vdd)
    reads = []
    for index in np.flatnonzero(arm[:-1] & ~arm[1:]):
        if mode[index]:
            before = int(np.searchsorted(time, time[index] - 0.5 * REF_PERIOD))
            reads.append((time[index], bool(hi[before]), bool(lo[before])))
    return reads


def harmonic_register(data, vdd, t):
    value = 0
    for bit in (3, 2, 1, 0):
        value = (value << 1) | int(value_at(data, f"v(reg_rdata{bit})", t) > 0.5 * vdd)
    done = value_at(data, "v(reg_rdata7)", t) > 0.5 * vdd
    return done, value - 16 if value >= 8 else value


def reference_edges(data, vdd):
    return crossings.crossings(data["time"], data["v(ref)"], level=0.5 * vdd, edge="rising")


def oscillator_edges(data, positive, negative):
    """Rising crossings of the oscillator, taken where the samplers' switching does not load it.

    The sampler buffer's crossings move by about 15 ps while the 150 fF track capacitors hang on
    it, which is the buffer's loading, not the oscillator's phase.
    """
    return crossings.crossings(data["time"], data[positive] - data[negative], edge="rising")


def checked_window(name, edges, ref_edges, per_cycle):
    window = wander.lock_window(edges, ref_edges, ratio=RATIO, cycles=WANDER_CYCLES)
    # An output at a sub-multiple reads as locked, so the count is checked too. A crossing that
    # sits on a reference edge may fall on either side of it, hence one either way.
    if abs(window["crossings"] - per_cycle * WANDER_CYCLES) > 1:
        raise BenchError(f"{name} has {window['crossings']} rising crossings in the last {WANDER_CYCLES} "
                         f"reference cycles, expected {per_cycle * WANDER_CYCLES}")
    return window


def held(data, t):
    return value_at(data, "v(xtop.hold_p)", t) - value_at(data, "v(xtop.hold_n)", t)


def measure_settling(path, vdd, cycles, delay):
    data = raw.read(path)
    time = data["time"]
    end = cycles * REF_PERIOD
    if time[-1] < end * 0.999:
        raise BenchError(f"settling run stopped at {time[-1] * 1e9:.1f} ns of {end * 1e9:.0f} ns")

    ref_edges = reference_edges(data, vdd)
    osc_edges = oscillator_edges(data, "v(xtop.vdiv_p)", "v(xtop.vdiv_n)")
    window = checked_window("oscillator", osc_edges, ref_edges, RATIO)
    figures = {"settle_wander_deg": window["wander_deg"]}
    lock_phase = window["phase_deg"]

    settled = wander.settling_time(osc_edges, ref_edges, 10.0, ratio=RATIO, cycles=WANDER_CYCLES)
    figures["settle_us"] = settled * 1e6 if settled is not None else -1
    times, phases = wander.grid_phases(osc_edges, ref_edges, ratio=RATIO)
    start = phases[(times >= ref_edges[0]) & (times < ref_edges[1])]
    if len(start):
        error = (wander.about_mean(start)[1] - lock_phase + 180.0) % 360.0 - 180.0
        figures["initial_phase_error_deg"] = abs(error)

    locked_at = first_high(data, "v(locked)", vdd)
    figures["lock_declared_us"] = locked_at * 1e6 if locked_at is not None else -1
    done, harmonic = harmonic_register(data, vdd, end - 0.5 * REF_PERIOD)
    figures["decoded"] = int(done)
    figures["harmonic"] = harmonic
    figures["cal_done"] = int(value_at(data, "v(cal_done)", end) > 0.5 * vdd)
    reads = tap_reads(data, vdd)
    figures["aux_reads"] = len(reads)

    # which crossing the loop holds at the sampling instant, and the held voltage there
    last = ref_edges[-WANDER_CYCLES - 1:-1] + delay
    slopes = [value_at(data, "v(xtop.vbuf_p)", t + 2e-12) - value_at(data, "v(xtop.vbuf_n)", t + 2e-12)
              - value_at(data, "v(xtop.vbuf_p)", t - 2e-12) + value_at(data, "v(xtop.vbuf_n)", t - 2e-12)
              for t in last]
    rising = bool(np.mean(slopes) > 0)
    offset = float(np.mean([held(data, edge + 4e-9) for edge in ref_edges[-WANDER_CYCLES - 1:-1]]))
    figures["held_offset_mv"] = offset * 1e3

    # the loop's own sign: vctrl against the held voltage over the first pull-in cycles
    early = [(held(data, edge + 4e-9) - offset,
              value_at(data, "v(xtop.vctrl)", edge + REF_PERIOD) - value_at(data, "v(xtop.vctrl)", edge))
             for edge in ref_edges[1:20]]
    sign = float(np.sign(np.sum([h * v for h, v in early])))

    final = {
        "xtop.vctrl": value_at(data, "v(xtop.vctrl)", end),
        "xtop.vc1": value_at(data, "v(xtop.vc1)", end),
    }
    return figures, reads, {"rising": rising, "offset": offset, "sign": sign}, final


def measure_transistors(path, vdd, cycles, lock):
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

    # started off lock on purpose: vctrl must move as it did while the settling run pulled in
    start, stop = ref_edges[-WANDER_CYCLES - 1], ref_edges[-1]
    error = np.mean([held(data, edge + 4e-9) for edge in ref_edges[-WANDER_CYCLES - 1:-1]]) - lock["offset"]
    change = value_at(data, "v(xtop.vctrl)", stop) - value_at(data, "v(xtop.vctrl)", start)
    figures["held_error_mv"] = error * 1e3
    figures["vctrl_change_mv"] = change * 1e3
    figures["correction_sign_ok"] = int(np.sign(error) * np.sign(change) == lock["sign"] != 0)

    supply = power.average_power(time, data["v(vdd)"], data["i(vsupply)"], start, stop)
    supply_aux = power.average_power(time, data["v(vdd)"], data["i(vsupply_aux)"], start, stop)
    figures["power_mw"] = (supply + supply_aux) * 1e3
    figures["aux_power_mw"] = supply_aux * 1e3
    return figures


def probe_error(path, vdd, lock):
    """How far past the held crossing the first samples of a short transistor run fall, in seconds.

    The held voltage against the settled offset gives it through the sampler's sine, with the
    amplitude taken as the held swing that the track bandwidth leaves of the buffer's.
    """
    data = raw.read(path)
    ref_edges = reference_edges(data, vdd)
    error = np.mean([held(data, edge + 4e-9) for edge in ref_edges[1:PROBE_CYCLES - 1]]) - lock["offset"]
    swing = np.max(np.abs(data["v(xtop.vbuf_p)"] - data["v(xtop.vbuf_n)"])) * TRACK_GAIN
    angle = math.asin(max(-1.0, min(1.0, error / swing)))
    if not lock["rising"]:
        angle = -angle
    return angle / (2 * math.pi) * OSC_PERIOD, error


def print_figures(figures, run):
    print(f"figures of the {run}:")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    for name in ("leanlock", "leanlock_settle"):
        if not (ROOT / f"build/rtl/{name}.vvp").exists():
            raise BenchError(f"build/rtl/{name}.vvp is missing; run 'make rtl' first")
    top_cells = kit_cells(work, TOP_KIT_CELLS)

    code, vctrl, freq, gain, crossing = find_band(work, header, netlist, vdd)
    print(f"corner {corner}: code {code}, vctrl {vctrl:.4f} V gives {freq / 1e9:.5f} GHz, local gain "
          f"{gain / 1e6:.1f} MHz/V (transistors, oscillator run)")
    delay = sample_delay(work, header, netlist, vdd)
    print(f"reference edge to hold: {delay * 1e12:.0f} ps (transistors, refbuf run)")

    # settling run: the oscillator starts START_ERROR_DEG late at the first sampling instant
    first_sample = 2e-9 + REF_EDGE / 2 + delay
    phase0 = math.radians(-START_ERROR_DEG) - 2 * math.pi * TARGET_HZ * first_sample
    writes = [(RESET_CYCLES + 1, ADDR_WARM_START, 0x10 | code)]
    initial = {"xtop.vctrl": vctrl, "xtop.vc1": vctrl, "xtop.xvco.phase": phase0 % (2 * math.pi)}
    fit = work / "settle_fit.spice"
    fit.write_text(f".param f_fit={freq:.7g} gain_fit={gain:.5g} v_fit={vctrl:.5f}\n")
    deck = work / "settle.sp"
    deck.write_text(loop_deck("leanlock loop bench: settling run, behavioural oscillator", header, netlist,
                              [fit, BEHAVIOURAL / "vco_behav.spice", BEHAVIOURAL / "leanlock_settle.spice",
                               top_cells], "leanlock_settle", vdd, 2e-9, writes, initial, SETTLE_CYCLES,
                              SETTLE_STEP, COMMON_SAVE))
    run_ngspice(deck, work / "settle.log", 3 * 3600)
    (work / "loop.raw").rename(work / "settle.raw")
    settling, reads, lock, final = measure_settling(work / "settle.raw", vdd, SETTLE_CYCLES, delay)
    for index, (t, hi, lo) in enumerate(reads):
        text = "both" if hi and lo else "high" if hi else "low" if lo else "zero"
        print(f"aux read {index:2d} at {t * 1e9:8.1f} ns: {text}")
    print_figures(settling, "settling run, behavioural oscillator and divider")

    # transistor run: the sampling instant TRANSISTOR_ERROR_DEG past the crossing that the loop holds
    target = crossing + (0 if lock["rising"] else OSC_PERIOD / 2) + TRANSISTOR_ERROR_DEG / 360.0 * OSC_PERIOD
    ref_delay = target - delay - REF_EDGE / 2
    ref_delay -= math.floor((ref_delay - 2e-9) / OSC_PERIOD) * OSC_PERIOD
    control = find_dll_control(work, header, netlist, vdd)
    print(f"DLL control for one period: {control:.4f} V (transistors, DLL line run)")
    initial = dict(final)
    initial.update({"xtop.xdll.vctl": control, "xtop.xvco.tank_p": 1.0, "xtop.xvco.tank_n": 0.8,
                    "xtop.xdivider.latch1_p": 1.6, "xtop.xdivider.latch1_n": 1.5})
    top = transistor_top(work, code, vdd)
    save = COMMON_SAVE + OUTPUT_SAVE

    # a short probe corrects the start phase for what the fitted run cannot see
    deck = work / "probe.sp"
    deck.write_text(loop_deck("leanlock loop bench: transistor probe of the start phase", header, netlist,
                              [top, top_cells], "leanlock_held", vdd, ref_delay, [], initial, PROBE_CYCLES,
                              OSC_STEP, save))
    run_ngspice(deck, work / "probe.log", 3600)
    (work / "loop.raw").rename(work / "probe.raw")
    late, error = probe_error(work / "probe.raw", vdd, lock)
    shift = late - TRANSISTOR_ERROR_DEG / 360.0 * OSC_PERIOD
    ref_delay -= shift
    print(f"probe: held voltage {error * 1e3:.1f} mV from the settled offset, samples "
          f"{late * 1e12:.1f} ps past the crossing, reference moved {-shift * 1e12:.1f} ps (transistors, probe run)")

    deck = work / "transistors.sp"
    deck.write_text(loop_deck("leanlock loop bench: transistor run started in lock", header, netlist,
                              [top, top_cells], "leanlock_held", vdd, ref_delay, [], initial,
                              TRANSISTOR_CYCLES, OSC_STEP, save))
    run_ngspice(deck, work / "transistors.log", 3 * 3600)
    (work / "loop.raw").rename(work / "transistors.raw")
    figures = measure_transistors(work / "transistors.raw", vdd, TRANSISTOR_CYCLES, lock)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_s"] = children.ru_utime + children.ru_stime
    print_figures(figures, "transistor run, ten reference cycles started in lock")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
