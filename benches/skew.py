#!/usr/bin/env python3
"""Skew bench: main and aux sampling instants on one oscillator buffer, with the DLL on transistors."""

import math
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import BenchError, run_ngspice, setting  # noqa: E402
from meas import crossings, raw, skew  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 0.3e-9
TAPS = 16
TAP_SPACING = REF_PERIOD / TAPS
FREQUENCY = 3.2e9
OSC_PERIOD = 1 / FREQUENCY
STEP = OSC_PERIOD / 200

# tank drive: a differential sine through 5 ohm a side, which the tank follows
DRIVE_AMPLITUDE = 1.0
DRIVE_OHMS = 5
BAND_CODE = 8

# Line state at the start: the last reference pulse in flight, its rising edge past stage
# RISING_STAGE and its falling edge past FALLING_STAGE. The main track-and-hold starts in its
# hold, so its bootstrap capacitors start charged, and tap12 opens the window 0.6 ns later.
# The quadrature run measures when that pulse's tap16 meets the first tap0 at the phase
# detector, and the in-phase run moves its reference edge so that the two coincide.
RISING_STAGE = 11
FALLING_STAGE = 3
REF_DELAY_GUESS = 2.43e-9
HELD_READ = 0.4e-9
QUADRATURE_STOP = 4.7e-9
IN_PHASE_STOP = 13.4e-9


def flop_state(path, high, set_type=False):
    """.ic entries holding a kit flip-flop's slave latch so that Q = high."""
    # dfrtp: Q is the slave node a_1108_47#; dfstp: Q is a_1032_413#
    slave, inverse = ("a_1032_413#", "a_1182_261#") if set_type else ("a_1108_47#", "a_1283_21#")
    level, other = ("{vdd}", 0) if high else (0, "{vdd}")
    return [f"v({path}.{slave})={level}", f"v({path}.{inverse})={other}"]


def line_state(vdd):
    """.ic entries of the DLL line with the previous pulse in flight."""
    entries = []
    for stage in range(TAPS + 2):
        high = FALLING_STAGE < stage <= RISING_STAGE
        entries.append(f"v(xdll.d{stage})={vdd if high else 0}")
        if stage:
            entries.append(f"v(xdll.xs{stage}.mid)={0 if high else vdd}")
    return entries


def initial_state(control, vdd):
    """DLL at its control with the previous pulse in the line; aux ring on tap 0, idle."""
    entries = [f"v(xdll.vctl)={control:.5f}"] + line_state(vdd)
    # The arming flop's master is set too: left free, it came up low at ss and took the slave
    # with it, and the start switch then emptied vctl.
    detector = {**loop.latch_state("xdll.xarm", True, vdd), **loop.latch_state("xdll.xffast", False, vdd),
                **loop.latch_state("xdll.xfslow", False, vdd)}
    entries += [f"v({node})={value:.4g}" for node, value in detector.items()]

    # ring flops: sel0 set, every other clear; step and arm synchronisers clear
    entries += flop_state("xaux.xring0", True)
    for tap in range(1, 15):
        entries += flop_state(f"xaux.xring{tap}", False)
    entries += flop_state("xaux.xring15", False, set_type=True)
    for name in ("xstep1", "xstep2", "xarm1", "xarm2"):
        entries += flop_state(f"xaux.{name}", False)
    return entries


SAVE = (["v(ref)", "v(trk_p)", "v(trk_n)", "v(hold_p)", "v(hold_n)", "v(vbuf_p)", "v(vbuf_n)",
         "v(xaux.comp_p)", "v(xaux.comp_n)", "v(xaux.sampler_on)", "v(xaux.sel0)", "v(xaux.sel1)",
         "v(xaux.sel15)", "v(xdll.tap16)", "v(xdll.vctl)", "v(pump_en)"]
        + [f"v(tap{k})" for k in range(TAPS)])


def skew_deck(header, netlist, vdd, control):
    """Quadrature run, then the in-phase run with its reference edge moved to meet the DLL's pulse."""
    pulse = f"{REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD}"
    lines = [loop.deck_head("leanlock skew bench: main and aux samplers on one buffer", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vsupply_aux vdd_aux 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} {REF_DELAY_GUESS:.6g} {pulse})",
        "rref ref_src ref 50",
        "",
        "* bias currents, as the DLL control search uses",
        "iib_dll vdd_aux ib_dll 20u",
        "iib_aux vdd_aux ib_aux 20u",
        "iib_sspd vdd ib_sspd 20u",
        "iib_vco vdd ib_vco 20u",
        "",
        "* static controls through the logic's output resistance",
        "vhigh high 0 {vdd}",
        "rdll_start high dll_start 1k",
        "rmode high mode 1k",
        "rstep step 0 1k",
        "rarm arm 0 1k",
        "rring ring_rst 0 1k",
        "rpol pol 0 1k",
        "rgear gear 0 1k",
        "rsweep sweep 0 1k",
        "rpreset preset 0 1k",
        "vpreset_src preset_level 0 0.35",
        "rpreset_level preset_level vpreset 10k",
    ]
    lines += [f"rband{bit} {'high' if (BAND_CODE >> bit) & 1 else '0'} band{bit} 1k" for bit in range(4)]
    lines += [
        "",
        "* blocks",
        "xrefbuf ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd 0 refbuf",
        "xdll dll_ref dll_start " + " ".join(f"tap{k}" for k in range(TAPS)) + " ib_dll vdd_aux 0 dll",
        "xaux vbuf_p vbuf_n hold_p hold_n " + " ".join(f"tap{k}" for k in range(TAPS))
        + " step arm mode ring_rst hi lo ib_aux vdd_aux 0 aux",
        "xsspd vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n vctrl vc1 "
        "ib_sspd vdd 0 sspd",
        "xlpf vctrl vc1 gear vdd 0 lpf",
        "xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ib_vco vdd 0 vco",
        "xcoil coil_p coil_n 0 coil",
        "",
        "* tank drive at 3.2 GHz",
        f"vdrive drive_p drive_n sin(0 {DRIVE_AMPLITUDE} {FREQUENCY:.6g} 0 0 90)",
        f"rdrive_p drive_p coil_p {DRIVE_OHMS}",
        f"rdrive_n drive_n coil_n {DRIVE_OHMS}",
        "",
        "* logic clock pins, logic inputs and the divider input, estimated",
        "cclk clk 0 30f",
        "chi hi 0 5f",
        "clo lo 0 5f",
        "cdiv_p vdiv_p 0 55f",
        "cdiv_n vdiv_n 0 55f",
        "",
        ".ic " + " ".join(initial_state(control, vdd) + ["v(vctrl)=0.9", "v(vc1)=0.9"]),
        ".control",
        "set num_threads=1",
        "save " + " ".join(SAVE),
        f"tran {STEP:.4g} {QUADRATURE_STOP:.4g} 0 {STEP:.4g}",
        "write skew_quadrature.raw",
        "let t_tap0 = -1",
        "let t_tap16 = -1",
        f"meas tran t_tap0 when v(tap0)={vdd / 2} rise=1",
        f"meas tran t_tap16 when v(xdll.tap16)={vdd / 2} rise=1",
        "* the drive's phase moves back with the later reference edge, so the two runs stay in quadrature",
        f"let ref_delay = {REF_DELAY_GUESS:.6g} + t_tap16 - t_tap0",
        f"let drive_phase = -360 * {FREQUENCY:.6g} * (t_tap16 - t_tap0)",
        "echo $&drive_phase > drive_phase.dat",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {pulse} ]",
        f"alter @vdrive[sin] = [ 0 {DRIVE_AMPLITUDE} {FREQUENCY:.6g} 0 0 $&drive_phase ]",
        "destroy all",
        f"tran {STEP:.4g} {IN_PHASE_STOP:.4g} 0 {STEP:.4g}",
        "write skew_in_phase.raw",
        "rusage totiter tranpoints time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edge_near(time, wave, level, edge, start, stop):
    found = crossings.crossings(time, wave, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if len(found) != 1:
        raise BenchError(f"expected one {edge} crossing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         f"found {len(found)}")
    return float(found[0])


def value_at(time, wave, t):
    if not time[0] <= t <= time[-1]:
        raise BenchError(f"{t * 1e9:.3f} ns lies outside the run")
    return float(np.interp(t, time, wave))


def read_run(path, vdd):
    """Hold edges and held voltages of both samplers, tap edges, and the buffer's crossings."""
    data = raw.read(path)
    time = data["time"]
    half = 0.5 * vdd
    first_ref = edge_near(time, data["v(ref)"], half, "rising", 0, 4e-9)
    tap0 = edge_near(time, data["v(tap0)"], half, "rising", first_ref, first_ref + 2e-9)
    tap16 = crossings.crossings(time, data["v(xdll.tap16)"], half, "rising")
    if len(tap16) == 0:
        raise BenchError("tap16 never rises")
    main_edge = edge_near(time, data["v(trk_n)"], half, "rising", first_ref, tap0 + 1.0e-9)
    aux_edge = edge_near(time, data["v(xaux.sampler_on)"], half, "falling", tap0 - 0.1e-9, tap0 + 1.0e-9)
    run = {
        "ref": first_ref,
        "tap0": tap0,
        "start_mismatch": float(tap16[0] - tap0),
        "line": float(tap16[-1] - tap0) if tap16[-1] > tap0 + 0.5 * REF_PERIOD else math.nan,
        "main_edge": main_edge,
        "aux_edge": aux_edge,
        "main_held": value_at(time, data["v(hold_p)"] - data["v(hold_n)"], main_edge + HELD_READ),
        "aux_held": value_at(time, data["v(xaux.comp_p)"] - data["v(xaux.comp_n)"], aux_edge + HELD_READ),
        "vctl_start": float(data["v(xdll.vctl)"][0]),
        "vctl_end": float(data["v(xdll.vctl)"][-1]),
        "stop": float(time[-1]),
    }
    selected = [value_at(time, data[f"v(xaux.sel{k})"], tap0) > half for k in (0, 1, 15)]
    if selected != [True, False, False]:
        raise BenchError(f"the aux ring does not hold tap 0 alone (sel0, sel1, sel15 = {selected})")

    buffer = data["v(vbuf_p)"] - data["v(vbuf_n)"]
    run["buffer"] = crossings.crossings(time, buffer, 0.0, "rising")
    run["buffer_falling"] = crossings.crossings(time, buffer, 0.0, "falling")
    late = time > tap0
    run["buffer_peak"] = float(np.max(np.abs(buffer[late])))
    run["taps"] = {0: tap0}
    for tap in range(1, TAPS):
        expected = tap0 + tap * TAP_SPACING
        if expected + 0.3e-9 <= time[-1]:
            run["taps"][tap] = edge_near(time, data[f"v(tap{tap})"], half, "rising",
                                         expected - 0.3e-9, expected + 0.3e-9)
    return run


def line_deck(header, netlist, vdd, controls, in_flight):
    """The DLL line at each control voltage, held there by the bench, detector idle.

    From rest the first pulse runs about 17 ps faster over the line than one that follows
    another, as in the skew run. The fine search therefore starts with the skew run's previous
    pulse in flight and measures the pulse after it.
    """
    delay, stop, last_edge = (REF_DELAY_GUESS, IN_PHASE_STOP + 1e-9, 2) if in_flight else (2e-9, 17e-9, 1)
    lines = [loop.deck_head("leanlock skew bench: DLL line against its control", header, netlist)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "ibias vdd ib 20u",
        f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6g} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE:.6g} "
        f"{REF_PERIOD})",
        "rref ref_src dll_ref 50",
        "xdll dll_ref 0 " + " ".join(f"tap{k}" for k in range(TAPS)) + " ib vdd 0 dll",
        "* the control held through 10 mohm, which outweighs the integrator and the start switch",
        "vhold hold 0 0.9",
        "rhold hold xdll.vctl 0.01",
        "",
        "* the taps' own loads: the aux multiplexer, the refbuf replica on tap0 and its inverters",
        "* on taps 2, 4 and 12, and the evaluation select on tap8",
        "vselect select 0 {vdd}",
        "xmux0 tap0 select 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2",
        "xreplica tap0 select 0 0 vdd vdd replica sky130_fd_sc_hd__einvp_2",
        "cbus bus 0 60f",
        "creplica replica 0 40f",
    ]
    lines += [f"xmux{k} tap{k} 0 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2" for k in range(1, TAPS)]
    lines += [f"xin{k}_n in{k} tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
              f"xin{k}_p in{k} tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
              for k in (2, 4, 12)]
    lines += ["xevsel tap8 0 vdd 0 0 vdd vdd evsel sky130_fd_sc_hd__mux2_1"]
    if in_flight:
        lines += [".ic " + " ".join(line_state(vdd))]
    lines += [".control", "set num_threads=1", "echo -n > line_delays.dat"]
    for control in controls:
        lines += [
            f"alter vhold dc = {control:.5f}",
            f"tran 5p {stop:.4g} 0 5p",
            "let t_first = -1",
            "let t_last = -1",
            f"meas tran t_first when v(tap0)={vdd / 2} rise=1",
            f"meas tran t_last when v(xdll.tap16)={vdd / 2} rise={last_edge}",
            f"echo {control:.5f} $&t_first $&t_last >> line_delays.dat",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def line_delays(work, header, netlist, vdd, controls, name, in_flight=False):
    deck = work / f"{name}.sp"
    deck.write_text(line_deck(header, netlist, vdd, controls, in_flight))
    run_ngspice(deck, work / f"{name}.log", 900, may_fail=("t_last",))
    rows = []
    for line in (work / "line_delays.dat").read_text().splitlines():
        parts = line.split()
        if len(parts) != 3:
            raise BenchError(f"garbled line delay '{line}'")
        control, first, last = (float(part) for part in parts)
        if first < 0:
            raise BenchError(f"the DLL line shows no edge at control {control} V")
        # a line longer than the run shows no tap16 edge, and counts as too long
        rows.append((control, last - first if last > 0 else math.inf))
    if len(rows) != len(controls):
        raise BenchError(f"{len(rows)} line delays for {len(controls)} controls")
    return rows


def dll_control(work, header, netlist, vdd):
    """Control for a line of one reference period: a coarse grid, then a fine one around it."""
    coarse = line_delays(work, header, netlist, vdd, [0.2, 0.5, 0.8, 1.1, 1.4], "line_coarse")
    below = [row for row in coarse if row[1] < REF_PERIOD]
    above = [row for row in coarse if row[1] >= REF_PERIOD]
    if not below or not above:
        raise BenchError("the DLL line spans no reference period: "
                         + ", ".join(f"{c:.2f} V {d * 1e9:.2f} ns" for c, d in coarse))
    (c0, d0), (c1, d1) = below[-1], above[0]
    guess = c0 + (REF_PERIOD - d0) * (c1 - c0) / (d1 - d0)
    fine = line_delays(work, header, netlist, vdd, [guess - 0.01, guess + 0.01], "line_fine", in_flight=True)
    controls, delays = zip(*fine)
    slope, offset = np.polyfit(delays, controls, 1)
    control = float(slope * REF_PERIOD + offset)
    if not min(controls) - 0.05 <= control <= max(controls) + 0.05:
        raise BenchError(f"the fine search left its span: {control:.4f} V")
    return control


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")

    control = dll_control(work, header, netlist, vdd)
    print(f"corner {corner}: DLL control {control:.4f} V (transistors, DLL line runs)")

    deck = work / "skew.sp"
    deck.write_text(skew_deck(header, netlist, vdd, control))
    run_ngspice(deck, work / "skew.log", 1800)
    sampling_skew, worst_error = analyse(work, vdd)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"sampling_skew_ps = {sampling_skew * 1e12:.2f}")
    print(f"worst_tap_error_ps = {abs(worst_error) * 1e12:.2f}")


def analyse(work, vdd):
    """Skew of the two samplers and the worst tap error, from the two runs' waveforms."""
    shift = float((work / "drive_phase.dat").read_text().split()[0])
    runs = {}
    for name, phase in (("quadrature", 90.0), ("in_phase", shift)):
        runs[name] = read_run(work / f"skew_{name}.raw", vdd)
        runs[name]["phase"] = math.radians(phase)
        print(f"{name} run: tap0 {runs[name]['tap0'] * 1e9:.4f} ns, tap16 of the previous pulse "
              f"{runs[name]['start_mismatch'] * 1e12:+.1f} ps from it, DLL control moved "
              f"{(runs[name]['vctl_end'] - runs[name]['vctl_start']) * 1e3:+.2f} mV (transistors)")
    print(f"line from tap0 to tap16 in the in-phase run: {runs['in_phase']['line'] * 1e9:.4f} ns (transistors)")
    if abs(runs["in_phase"]["start_mismatch"]) > 20e-12:
        raise BenchError("the in-phase run starts the DLL's phase detector off balance")

    # effective sampling instants of both samplers from the two runs
    ordered = [runs["in_phase"], runs["quadrature"]]
    phases = [run["phase"] for run in ordered]
    instants = {}
    for sampler in ("main", "aux"):
        delay, amplitude = skew.sampling_delay([run[f"{sampler}_held"] for run in ordered],
                                               [run[f"{sampler}_edge"] for run in ordered], phases, FREQUENCY)
        edge = runs["in_phase"][f"{sampler}_edge"]
        instants[sampler] = edge + delay
        print(f"{sampler} sampler: hold edge {(edge - runs['in_phase']['tap0']) * 1e12:.1f} ps after tap0, "
              f"effective instant {delay * 1e12:+.1f} ps from it, held amplitude {amplitude * 1e3:.1f} mV "
              f"of a buffer peak {runs['in_phase']['buffer_peak'] * 1e3:.1f} mV (transistors)")
    sampling_skew = skew.skew(instants["main"], instants["aux"], REF_PERIOD)

    # every tap: its pin edge, the aux path measured at tap 0, and the buffer's phase at that instant
    run = runs["in_phase"]
    if len(run["taps"]) != TAPS:
        raise BenchError(f"the in-phase run shows {len(run['taps'])} of {TAPS} tap edges")
    path = instants["aux"] - run["tap0"]
    nominal = [run["taps"][tap] + path for tap in range(TAPS)]
    offsets = skew.grid_offsets(run["buffer"], nominal, FREQUENCY, run["phase"], run["buffer_falling"])
    tap_instants = {tap: nominal[tap] + skew.wrap(offsets[tap] - offsets[0], OSC_PERIOD) for tap in range(TAPS)}
    errors = skew.tap_errors(tap_instants, TAP_SPACING)
    for tap, error in errors.items():
        print(f"tap {tap:2d}: pin {(run['taps'][tap] - run['tap0'] - tap * TAP_SPACING) * 1e12:+6.1f} ps, "
              f"buffer {skew.wrap(offsets[tap] - offsets[0], OSC_PERIOD) * 1e12:+6.1f} ps, "
              f"sampling instant {error * 1e12:+6.1f} ps")
    worst_tap, worst_error = skew.worst(errors)
    print(f"worst tap {worst_tap}")
    return sampling_skew, worst_error


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
