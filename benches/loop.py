#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from a preset code and voltages until settled."""

import math
import resource
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import crossings, power, raw, wander  # noqa: E402

REF_PERIOD = 10e-9
RATIO = 32
REF_EDGE = 0.3e-9
TARGET_HZ = RATIO / REF_PERIOD
OSC_STEP = 1 / TARGET_HZ / 50
CODES = range(16)

# loop run timing, in reference cycles
RESET_CYCLES = 3
RUN_CYCLES = 300
WANDER_CYCLES = 10
PHASE_OFFSET_DEG = 45.0


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


FATAL = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "singular matrix",
         "measure failed", "no such vector")


def run_ngspice(deck_path, log_path, limit_s):
    command = ["ngspice", "-b", str(deck_path)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log,
                                stderr=subprocess.STDOUT, timeout=limit_s)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    for marker in FATAL:
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' on {deck_path.name}, see {log_path}")
    return text


def deck_head(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/blocks/leanlock.spice",
        f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        ".options method=trap",
        "",
    ])


# oscillator alone

def vco_deck(header, netlist, points, vdd):
    """One ngspice run that measures the oscillator at each (code, vctrl) point."""
    lines = [deck_head("leanlock loop bench: oscillator search", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "ibias vdd ib 20u",
        "rctrl vctrl_src vctrl 1k",
        "vctrl vctrl_src 0 0.9",
    ]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 0")
    lines += [
        "xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ib vdd 0 vco",
        "xcoil coil_p coil_n 0 coil",
        "* sampler and divider loads, estimated",
        "cbuf_p vbuf_p 0 155f",
        "cbuf_n vbuf_n 0 155f",
        "cdiv_p vdiv_p 0 20f",
        "cdiv_n vdiv_n 0 20f",
        ".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8",
        ".control",
        "set num_threads=1",
        "echo -n > vco_points.dat",
    ]
    for code, vctrl in points:
        for bit in range(4):
            lines.append(f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0}")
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


def find_band(work, header, netlist, vdd):
    """Code whose middle control voltage is nearest 3.2 GHz, then vctrl for 3.2 GHz."""
    sweep = [(code, 0.9) for code in CODES]
    deck = work / "vco_search.sp"
    deck.write_text(vco_deck(header, netlist, sweep, vdd))
    run_ngspice(deck, work / "vco_search.log", 1200)
    points = read_points(work / "vco_points.dat", len(sweep))
    code = min(points, key=lambda row: abs(row[2] - TARGET_HZ))[0]

    # secant search on vctrl, limited by count
    trial = [(code, 0.6), (code, 1.2)]
    deck.write_text(vco_deck(header, netlist, trial, vdd))
    run_ngspice(deck, work / "vco_refine.log", 600)
    history = [(row[1], row[2], row[3]) for row in read_points(work / "vco_points.dat", 2)]
    for _ in range(3):
        (v0, f0, _), (v1, f1, _) = history[-2], history[-1]
        if f1 == f0:
            raise BenchError("oscillator frequency does not move with vctrl")
        guess = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        guess = min(max(guess, 0.35), 1.45)
        deck.write_text(vco_deck(header, netlist, [(code, round(guess, 4))], vdd))
        run_ngspice(deck, work / "vco_refine.log", 600)
        point = read_points(work / "vco_points.dat", 1)[0]
        history.append((guess, point[2], point[3]))
    vctrl, freq, crossing = min(history, key=lambda row: abs(row[1] - TARGET_HZ))
    (v0, f0, _), (v1, f1, _) = sorted(history[:2])
    gain = (f1 - f0) / (v1 - v0)
    return code, vctrl, freq, gain, crossing


# DLL alone

def dll_deck(header, netlist, cycles, vdd):
    lines = [deck_head("leanlock loop bench: DLL lock", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vref ref_src 0 pulse(0 {vdd} 2n 0.3n 0.3n 4.7n 10n)",
        "rref ref_src ref 50",
        "xrefbuf ref tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd 0 refbuf",
        "xdll dll_ref vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 "
        "tap13 tap14 tap15 ib_dll vdd 0 dll",
        "xbias vdd 0 vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias",
        "* receiving blocks' bias loads, estimated",
        "xload_sspd ib_sspd ib_sspd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xload_aux ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "* sampler, comparator and multiplexer loads on the taps, estimated",
    ]
    lines += [f"ctap{k} tap{k} 0 10f" for k in range(16)]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 20p {cycles * REF_PERIOD:.4g}",
        "let vctl_end = v(xdll.vctl)[length(v(xdll.vctl)) - 1]",
        f"meas tran t_ref when v(ref)={vdd / 2} rise={cycles - 2}",
        f"meas tran t_hold when v(trk_p)={vdd / 2} fall={cycles - 2}",
        "let sample_delay = t_hold - t_ref",
        "echo $&vctl_end $&sample_delay > dll_vctl.dat",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def find_dll(work, header, netlist, vdd):
    deck = work / "dll_lock.sp"
    deck.write_text(dll_deck(header, netlist, 80, vdd))
    run_ngspice(deck, work / "dll_lock.log", 1200)
    text = (work / "dll_vctl.dat").read_text().split()
    if len(text) != 2:
        raise BenchError("DLL run wrote no control voltage and sampling delay")
    return float(text[0]), float(text[1])


# whole loop

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def register_wave(bit_of_cycle, cycles, vdd):
    """A logic input that changes half a reference cycle before the sampling edge."""
    points = [(0, 0)]
    level = 0
    for cycle in range(cycles):
        new = vdd if bit_of_cycle(cycle) else 0
        if new != level:
            t = (cycle + 0.5) * REF_PERIOD
            points += [(t, level), (t + 0.2e-9, new)]
            level = new
    return pwl(points)


def loop_deck(header, netlist, vdd, code, vctrl, vctl_dll, ref_delay, cycles):
    """Whole transistor deck: logic writes warm_start = code, then reads the harmonic register."""
    write_cycle = RESET_CYCLES + 2
    warm = 0x10 | code
    lines = [deck_head("leanlock loop bench: whole transistor loop", header, netlist)]
    lines += [
        f".model leanlock_logic d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT}/build/rtl/leanlock.vvp\"] delay=300p",
        "vsupply vdd 0 {vdd}",
        "vsupply_aux vdd_aux 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 0.3n 0.3n 4.7n 10n)",
        "rref ref_src ref 50",
        f"vrst rst_src 0 {register_wave(lambda c: c >= RESET_CYCLES, cycles, vdd)}",
        "rrst rst_src rst_n 1k",
        f"vwe we_src 0 {register_wave(lambda c: c == write_cycle, cycles, vdd)}",
        "rwe we_src reg_we 1k",
    ]
    for bit in range(3):
        address = lambda c, b=bit: ((6 if c <= write_cycle else 7) >> b) & 1
        lines += [f"vaddr{bit} addr{bit}_src 0 {register_wave(address, cycles, vdd)}",
                  f"raddr{bit} addr{bit}_src reg_addr{bit} 1k"]
    for bit in range(8):
        level = vdd if (warm >> bit) & 1 else 0
        lines += [f"vwdata{bit} wdata{bit}_src 0 {level}", f"rwdata{bit} wdata{bit}_src reg_wdata{bit} 1k"]
    lines += [
        "xtop vdd vdd_aux 0 ref rst_n reg_addr2 reg_addr1 reg_addr0",
        "+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we",
        "+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0",
        "+ ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 locked cal_done cal_fail coil_p coil_n leanlock",
        "xcoil coil_p coil_n 0 coil",
        "* output pads and their wires, estimated",
    ]
    lines += [f"c{name} {name} 0 20f" for name in
              ("locked", "cal_done", "cal_fail") + tuple(f"reg_rdata{b}" for b in range(8))]
    lines += [
        f".ic v(xtop.vctrl)={vctrl:.4f} v(xtop.vc1)={vctrl:.4f} v(xtop.xdll.vctl)={vctl_dll:.4f}",
        ".ic v(xtop.xvco.tank_p)=1.0 v(xtop.xvco.tank_n)=0.8",
        ".ic v(xtop.xdivider.latch1_p)={vdd} v(xtop.xdivider.latch1_n)=0",
        ".control",
        "set num_threads=1",
        "save v(ref) v(xtop.vbuf_p) v(xtop.vbuf_n) v(ck_t) v(ck_c) v(dqs_0) v(dqs_90) v(dqs_180) v(dqs_270)",
        "+ v(xtop.vctrl) v(xtop.hold_p) v(xtop.hold_n) v(xtop.clk) i(vsupply) i(vsupply_aux) v(vdd)",
        "+ v(locked) v(cal_done) v(cal_fail) v(xtop.mode_a) v(xtop.step_a) v(xtop.arm_a) v(xtop.hi) v(xtop.lo)",
        "+ v(reg_rdata7) v(reg_rdata3) v(reg_rdata2) v(reg_rdata1) v(reg_rdata0) v(xtop.ring_rst_a)",
        f"tran {OSC_STEP:.4g} {cycles * REF_PERIOD:.6g} 0 {OSC_STEP:.4g}",
        "write loop.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def digital(wave, vdd):
    return wave > 0.5 * vdd


def tap_reads(data, vdd):
    """Each aux read: the time that arm falls in aux mode, and the hi and lo levels then."""
    time = data["time"]
    mode = digital(data["v(xtop.mode_a)"], vdd)
    arm = digital(data["v(xtop.arm_a)"], vdd)
    hi = digital(data["v(xtop.hi)"], vdd)
    lo = digital(data["v(xtop.lo)"], vdd)
    falls = np.nonzero(arm[:-1] & ~arm[1:])[0]
    reads = []
    for index in falls:
        if mode[index]:
            # the logic captures a cycle before it lowers arm
            back = int(np.searchsorted(time, time[index] - 0.5 * REF_PERIOD))
            reads.append((time[index], bool(hi[back]), bool(lo[back])))
    return reads


def register_value(data, vdd, t):
    time = data["time"]
    index = min(int(np.searchsorted(time, t)), len(time) - 1)
    value = 0
    for bit in (3, 2, 1, 0):
        value = (value << 1) | int(data[f"v(reg_rdata{bit})"][index] > 0.5 * vdd)
    done = data["v(reg_rdata7)"][index] > 0.5 * vdd
    harmonic = value - 16 if value >= 8 else value
    return done, harmonic


def first_time(time, wave, vdd):
    high = np.nonzero(wave > 0.5 * vdd)[0]
    return time[high[0]] if len(high) else None


def measure_loop(path, vdd, cycles):
    data = raw.read(path)
    time = data["time"]
    end = cycles * REF_PERIOD
    if time[-1] < end * 0.999:
        raise BenchError(f"loop run stopped at {time[-1] * 1e9:.1f} ns of {end * 1e9:.0f} ns")

    ref_edges = crossings.crossings(time, data["v(ref)"], level=0.5 * vdd, edge="rising")
    window_start = end - WANDER_CYCLES * REF_PERIOD
    outputs = {
        "oscillator": (data["v(xtop.vbuf_p)"] - data["v(xtop.vbuf_n)"], 0.0, RATIO),
        "ck_t": (data["v(ck_t)"], 0.5 * vdd, RATIO // 2),
        "ck_c": (data["v(ck_c)"], 0.5 * vdd, RATIO // 2),
        "dqs_0": (data["v(dqs_0)"], 0.5 * vdd, RATIO // 2),
        "dqs_90": (data["v(dqs_90)"], 0.5 * vdd, RATIO // 2),
        "dqs_180": (data["v(dqs_180)"], 0.5 * vdd, RATIO // 2),
        "dqs_270": (data["v(dqs_270)"], 0.5 * vdd, RATIO // 2),
    }
    figures = {}
    worst = 0.0
    for name, (wave, level, per_cycle) in outputs.items():
        edges = crossings.crossings(time, wave, level=level, edge="rising")
        window = wander.lock_window(edges, ref_edges, ratio=RATIO, cycles=WANDER_CYCLES)
        # a slipped or missing edge reads as lock on a sub-multiple, so the count must be exact
        if window["crossings"] != per_cycle * WANDER_CYCLES:
            raise BenchError(f"{name} has {window['crossings']} rising crossings in the last "
                             f"{WANDER_CYCLES} reference cycles, expected {per_cycle * WANDER_CYCLES}")
        figures[f"wander_{name}_deg"] = window["wander_deg"]
        worst = max(worst, window["wander_deg"])
    figures["lock_wander_deg"] = worst

    osc_edges = crossings.crossings(time, outputs["oscillator"][0], edge="rising")
    settled = wander.settling_time(osc_edges, ref_edges, 10.0, ratio=RATIO, cycles=WANDER_CYCLES)
    figures["settle_us"] = settled * 1e6 if settled is not None else -1
    times, phases = wander.grid_phases(osc_edges, ref_edges, ratio=RATIO)
    first = phases[(times >= 5 * REF_PERIOD) & (times < 6 * REF_PERIOD)]
    last = phases[times >= window_start]
    if len(first) and len(last):
        error = (wander.about_mean(first)[1] - wander.about_mean(last)[1] + 180.0) % 360.0 - 180.0
        figures["initial_phase_error_deg"] = abs(error)

    supply = power.average_power(time, data["v(vdd)"], data["i(vsupply)"], window_start, end)
    supply_aux = power.average_power(time, data["v(vdd)"], data["i(vsupply_aux)"], window_start, end)
    figures["power_mw"] = (supply + supply_aux) * 1e3
    figures["aux_power_mw"] = supply_aux * 1e3

    reads = tap_reads(data, vdd)
    figures["aux_reads"] = len(reads)
    done, harmonic = register_value(data, vdd, end - 0.5 * REF_PERIOD)
    figures["decoded"] = int(done)
    figures["harmonic"] = harmonic
    figures["cal_done"] = int(data["v(cal_done)"][-1] > 0.5 * vdd)
    figures["locked"] = int(data["v(locked)"][-1] > 0.5 * vdd)
    locked_at = first_time(time, data["v(locked)"], vdd)
    figures["lock_declared_us"] = locked_at * 1e6 if locked_at is not None else -1
    vctrl = data["v(xtop.vctrl)"]
    figures["vctrl_end_v"] = float(vctrl[-1])
    return figures, reads


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    vvp = ROOT / "build/rtl/leanlock.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; run 'make rtl' first")

    code, vctrl, freq, gain, crossing = find_band(work, header, netlist, vdd)
    print(f"corner {corner}: code {code}, vctrl {vctrl:.4f} V gives {freq / 1e9:.5f} GHz, "
          f"gain {gain / 1e6:.1f} MHz/V (transistors, oscillator run)")
    vctl_dll, sample_delay = find_dll(work, header, netlist, vdd)
    print(f"DLL control {vctl_dll:.4f} V after 80 cycles, reference to hold {sample_delay * 1e12:.0f} ps "
          "(transistors, DLL run)")

    # first samples PHASE_OFFSET_DEG after a rising crossing of the oscillator run
    period = 1 / TARGET_HZ
    ref_delay = crossing - sample_delay - REF_EDGE / 2 + PHASE_OFFSET_DEG / 360.0 * period
    ref_delay -= math.floor((ref_delay - 2e-9) / period) * period
    deck = work / "loop.sp"
    deck.write_text(loop_deck(header, netlist, vdd, code, vctrl, vctl_dll, ref_delay, RUN_CYCLES))
    run_ngspice(deck, work / "loop.log", 3 * 3600)
    figures, reads = measure_loop(work / "loop.raw", vdd, RUN_CYCLES)

    for index, (t, hi, lo) in enumerate(reads):
        code_text = "high" if hi and not lo else "low" if lo and not hi else "zero" if not hi and not lo else "both"
        print(f"aux read {index:2d} (tap {15 - index if index < 16 else '-'}) at {t * 1e9:8.1f} ns: {code_text}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
