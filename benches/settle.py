#!/usr/bin/env python3
"""Settling bench: the loop with every block on transistors but the oscillator and divider, and the logic in Icarus."""

import math
import pathlib
import subprocess
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
from meas import wander  # noqa: E402
from loop import (ADDR_HARMONIC, ADDR_LOCK_THRESHOLD, ADDR_WARM_START, FIRST_EDGE, REF_PERIOD,  # noqa: E402
                  ROOT, TARGET_HZ, TOP_KIT_CELLS, BenchError, raw, setting)

# The DLL pre-run's step, so the DLL starts where it holds still at this step. The oscillator's
# phase is a node, so its frequency does not rest on the step.
SETTLE_STEP = 20e-12
# ngspice lowers the truncation tolerance from 7 to 1 for any XSPICE device, here only the logic's
# bridges. The decks set it back to 7, as in the DLL pre-run, which has none.
TRUNCATION_TOLERANCE = 7
# Each probe holds one main sample, read 3 ns after the hold at 11.7 ns.
PROBE_CYCLES = 1.6
SECOND_PROBE_CYCLES = 1.6
RESET_CYCLES = 1
# Lock comes at cycle 22 and the acquisition gear drops at cycle 45, so the run ends 13 cycles
# after the drop.
SETTLE_CYCLES = 58
NORMAL_GEAR_CYCLES = 12
LOCK_THRESHOLD = 16
START_ERROR_DEG = 30.0
PROBE_SPREAD_DEG = 30.0
SETTLED_SAMPLES = 10
SETTLED_DEG = 2.0

# conductance that holds a DLL node at its start value in the operating point only
START_HOLD_SIEMENS = 1e3

# The DLL starts where it holds still here, so the logic's own wait for it is cut short.
SETTLE_DLL_WAIT = 3
RTL = ["rtl/afc_table_pkg.sv", "rtl/leanlock_ctrl.sv", "rtl/leanlock_cosim.sv"]

SAVE = ["v(ref)", "v(xtop.vctrl)", "v(xtop.hold_p)", "v(xtop.hold_n)", "v(xtop.trk_n)", "v(xtop.xvco.phase)",
        "v(xtop.xdll.vctl)", "v(xtop.gear_a)", "v(xtop.mode_a)"]


def compile_logic(work):
    """The bench's own copy of the logic, with the shortened DLL wait."""
    target = work / "leanlock_settle.vvp"
    command = ["iverilog", "-g2012", f"-Pleanlock_cosim.DLL_WAIT={SETTLE_DLL_WAIT}", "-s", "leanlock_cosim",
               "-o", str(target)] + [str(ROOT / path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed on the logic: {result.stdout}{result.stderr}")
    return target


def settle_top(work):
    """The top level with the behavioural oscillator and divider load and dll_start held high.

    A logic reset drops dll_start, and the DLL then restarts from its fast end and needs longer
    than this run to lock again. Holding dll_start high stands for a logic that started the DLL
    before the run.
    """
    lines = (ROOT / "blocks/leanlock.spice").read_text().splitlines()
    lines, vco_nodes = loop.without_instance(lines, "xvco")
    lines, divider_nodes = loop.without_instance(lines, "xdivider")
    end = lines.index(".ends leanlock")
    lines[end:end] = [
        "* behavioural oscillator and divider load",
        "xvco " + " ".join(vco_nodes) + " vco_behav f_lock={f_fit} gain={gain_fit} v_lock={v_fit}",
        "xdivider " + " ".join(divider_nodes) + " divider_behav",
    ]
    held = [i for i, line in enumerate(lines) if line.split()[:1] == ["xbuf_dll"]]
    if len(held) != 1:
        raise BenchError("the top level holds no single xbuf_dll")
    parts = lines[held[0]].split()
    parts[1] = parts[5]
    lines[held[0]] = " ".join(parts) + " $ input tied to its own supply by the bench"
    text = "\n".join(lines).replace(".subckt leanlock ", ".subckt leanlock_settle ")
    text = text.replace(".ends leanlock", ".ends leanlock_settle")
    path = work / "leanlock_settle.spice"
    path.write_text(text + "\n")
    return path


def with_bypass(text):
    """The deck with device bypass on, for the probe runs only.

    Bypass takes a third off the probes, whose samples only place the start. In the settling run
    it pulled vc1 down by about 7 uV a cycle in the normal gear and added 0.23 degrees to the
    settled spread at tt, so that run keeps it off.
    """
    options = ".options method=trap klu"
    if text.count(options) != 1:
        raise BenchError("the deck holds no single options line")
    return text.replace(options, options + " bypass=1")


def start_holds(state):
    """Behavioural sources that hold each node of state at its value in the operating point only.

    ngspice sweeps every node of the matrix for each .ic node at each operating-point iteration,
    so the few hundred DLL nodes of the start state took over a minute there. A conductance that
    acts at time zero alone gives the same start. The oscillator's phase keeps its .ic, since
    its integrator drives tens of gigaamperes into whatever holds it.
    """
    return [f"bstart{index} {node} 0 i = (time > 0) ? 0 : {START_HOLD_SIEMENS:g} * (v({node}) - {value:.5g})"
            for index, (node, value) in enumerate(state.items())]


def settle_deck(title, work, header, netlist, includes, vdd, registers, initial, held, cycles, logic):
    text = loop.loop_deck(title, header, netlist, includes, "leanlock_settle", vdd, FIRST_EDGE,
                          registers + start_holds(held), initial, cycles, SETTLE_STEP, SAVE, logic=logic)
    threads = "set num_threads=1\n"
    if text.count(threads) != 1:
        raise BenchError("the deck holds no single num_threads line")
    return text.replace(threads, threads + f"set xtrtol={TRUNCATION_TOLERANCE}\n")


def run_deck(work, name, text, cycles):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    loop.run_ngspice(deck, work / f"{name}.log", 3 * 3600)
    path = work / f"{name}.raw"
    (work / "loop.raw").rename(path)
    data = raw.read(path)
    if data["time"][-1] < cycles * REF_PERIOD * 0.999:
        raise BenchError(f"{name} run stopped at {data['time'][-1] * 1e9:.1f} ns")
    return data


def lock_detected(data, vdd):
    """When the logic leaves the pull-in for the tap read: mode rising after the acquisition gear was on."""
    time = data["time"]
    gear = np.flatnonzero(data["v(xtop.gear_a)"] > 0.5 * vdd)
    if len(gear) == 0:
        return None
    mode = np.flatnonzero((data["v(xtop.mode_a)"] > 0.5 * vdd) & (time > time[gear[0]]))
    return float(time[mode[0]]) if len(mode) else None


def gear_dropped(data, vdd):
    """When the acquisition gear last fell, or None if it never rose or is still on at the end."""
    gear = data["v(xtop.gear_a)"] > 0.5 * vdd
    if not gear.any() or gear[-1]:
        return None
    last = np.flatnonzero(gear)[-1]
    return float(data["time"][last + 1])


def oscillator_phases(data, found):
    """The behavioural oscillator's phase in degrees at each sample's hold.

    The sampler's tracked phase is fitted over the two periods before the hold, and the aux
    sampler's mode and tap changes move that fit by up to 4 degrees while the oscillator and
    the held voltage do not move, so the settled figures read the oscillator's own phase node.
    """
    time = data["time"]
    phase = data["v(xtop.xvco.phase)"]
    holds = np.array([s["time"] for s in found], dtype=float)
    if len(holds) == 0 or np.any(holds < time[0]) or np.any(holds > time[-1]):
        raise BenchError("a sample lies outside the run")
    return [float(value) for value in np.degrees(np.interp(holds, time, phase)) % 360.0]


def oscillator_zero(probes):
    """The oscillator phase at which the main sampler holds zero, from (data, samples) of the probe runs."""
    phases, held = [], []
    for data, found in probes:
        phases += oscillator_phases(data, found)
        held += [s["held"] for s in found]
    return wander.hold_response(phases, held)[1]


def settled_from(phases, bound):
    """First index from which every phase stays within bound of the mean of the last few."""
    final = float(np.mean(phases[-3:]))
    outside = np.flatnonzero(np.abs(np.asarray(phases) - final) > bound)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    top_cells = loop.kit_cells(work, TOP_KIT_CELLS)
    logic = compile_logic(work)

    code, vctrl, freq, gain = loop.oscillator_run(work, header, netlist, vdd, corner)
    prerun = loop.dll_run(work, header, netlist, vdd)["prerun"]

    fit = work / "settle_fit.spice"
    fit.write_text(f".param f_fit={freq:.7g} gain_fit={gain:.5g} v_fit={vctrl:.5f}\n")
    includes = [fit, BENCHES / "behavioural/vco_behav.spice", settle_top(work), top_cells]
    start_vctrl = vctrl + (TARGET_HZ - freq) / gain
    initial = {"xtop.vctrl": start_vctrl, "xtop.vc1": start_vctrl, "xtop.xvco.phase": 0.0}
    held = loop.dll_settled_state(prerun, FIRST_EDGE)

    # probes, logic in reset: where the samples fall, then the sampler's lag from a second start
    probe_cycles = math.ceil(max(PROBE_CYCLES, SECOND_PROBE_CYCLES))
    registers = loop.register_sources([], ADDR_HARMONIC, probe_cycles, probe_cycles, vdd)
    deck = settle_deck("leanlock settling bench: first probe of the start phase", work, header, netlist, includes,
                       vdd, registers, initial, held, PROBE_CYCLES, logic)
    data = run_deck(work, "settle_probe", with_bypass(deck), PROBE_CYCLES)
    first = loop.samples(data, vdd, PROBE_CYCLES * REF_PERIOD)
    loop.print_samples(first, "settling first probe run")
    probes = [(data, first)]
    for sample in first:
        sample["moved"] = -loop.drift_correction(data, start_vctrl, gain, sample["time"])
    estimate = loop.circular_mean([s["estimate"] + s["moved"] for s in first])
    # The second probe must sample well away from the first, or the sampler's lag cannot be fitted.
    near = abs(loop.wrap(estimate - START_ERROR_DEG)) < PROBE_SPREAD_DEG
    target = -START_ERROR_DEG if near else START_ERROR_DEG
    phase0 = math.radians(target - estimate)
    initial["xtop.xvco.phase"] = phase0 % (2 * math.pi)
    dll_moved = data["v(xtop.xdll.vctl)"][-1] - data["v(xtop.xdll.vctl)"][0]
    print(f"settling first probe run: the DLL's vctl moves {dll_moved * 1e3:+.2f} mV from its pre-run state; "
          f"samples about {estimate:.1f} degrees from the held zero")

    deck = settle_deck("leanlock settling bench: second probe of the start phase", work, header, netlist, includes,
                       vdd, registers, initial, held, SECOND_PROBE_CYCLES, logic)
    data = run_deck(work, "settle_probe2", with_bypass(deck), SECOND_PROBE_CYCLES)
    second = loop.samples(data, vdd, SECOND_PROBE_CYCLES * REF_PERIOD)
    loop.print_samples(second, "settling second probe run")
    probes.append((data, second))
    zero = oscillator_zero(probes)
    refined = loop.refine_start(first, second)
    phase0 -= math.radians(refined["error_deg"] - START_ERROR_DEG)
    initial["xtop.xvco.phase"] = phase0 % (2 * math.pi)
    print(f"settling probe runs: the sampler holds zero at a tracked phase of {refined['lag']:.1f} degrees; the "
          f"second probe sampled {refined['error_deg']:.1f} degrees from it, so the oscillator starts "
          f"{math.degrees(phase0 % (2 * math.pi)):.1f} degrees on")
    print(f"settling probe runs: the sampler holds zero at an oscillator phase of {zero:.1f} degrees, from which "
          "the settling run's phases are read")

    # settling run: reset, lock threshold and warm start written, pull-in, lock
    writes = [(RESET_CYCLES, ADDR_WARM_START, 0x10 | code), (RESET_CYCLES + 1, ADDR_LOCK_THRESHOLD, LOCK_THRESHOLD)]
    registers = loop.register_sources(writes, ADDR_HARMONIC, RESET_CYCLES, SETTLE_CYCLES, vdd)
    data = run_deck(work, "settle", settle_deck("leanlock settling bench: settling run", work, header, netlist,
                                                 includes, vdd, registers, initial, held, SETTLE_CYCLES, logic),
                    SETTLE_CYCLES)

    end = SETTLE_CYCLES * REF_PERIOD
    found = loop.samples(data, vdd, end)
    for sample, phase in zip(found, oscillator_phases(data, found)):
        sample["phase"] = loop.wrap(phase - zero)
    loop.print_samples(found, "settling run")
    phases = [s["phase"] for s in found]
    ref_edges = loop.reference_edges(data, vdd)
    figures = {"start_error_deg": abs(phases[0])}
    figures["start_held_mv"] = abs(found[0]["held"]) * 1e3

    # The logic raises locked only after reading the sixteen taps, about 150 cycles on, so the
    # lock detector's own decision is taken where the pull-in ends and the tap read begins.
    detected = lock_detected(data, vdd)
    figures["lock_detected_cycle"] = -1 if detected is None else int(np.searchsorted(ref_edges, detected))

    # The settled figure must describe the normal gear.
    dropped = gear_dropped(data, vdd)
    if dropped is None:
        raise BenchError("the acquisition gear did not drop in the settling run")
    drop_cycle = int(np.searchsorted(ref_edges, dropped))
    if SETTLE_CYCLES - drop_cycle < NORMAL_GEAR_CYCLES:
        raise BenchError(f"the gear dropped at cycle {drop_cycle}, fewer than {NORMAL_GEAR_CYCLES} cycles "
                         "before the end of the settling run")
    print(f"settling run: the acquisition gear drops at cycle {drop_cycle}")
    last = phases[-SETTLED_SAMPLES:]
    figures["settled_error_deg"] = float(np.max(last) - np.min(last))
    figures["final_error_deg"] = float(np.mean(last))
    settled = settled_from(phases, SETTLED_DEG)
    figures["settled_cycle"] = int(np.searchsorted(ref_edges, found[settled]["time"]))
    figures["settle_cpu_s"] = loop.cpu_seconds()
    loop.print_figures(figures, "settling run, behavioural oscillator and divider, every other block on "
                                "transistors, logic in Icarus")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
