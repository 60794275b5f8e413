"""Frequency calibration of the RTL around the plant, from every start code (Icarus through cocotb)."""

import functools
import json
import os
import pickle
import random
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge

from model.params import RATIO, REF_HZ
from model.plant import Controls, Plant

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "afc_table_pkg.sv", ROOT / "rtl" / "leanlock_ctrl.sv",
           ROOT / "model" / "acquisition_top.sv"]
TOPLEVEL = "acquisition_top"
TARGET_HZ = RATIO * REF_HZ
CYCLE_US = 1e6 / REF_HZ
CODES = 16

DLL_WAIT = 128
CAL_LIMIT = 8192
CYCLE_LIMIT = DLL_WAIT + CAL_LIMIT + 512
SETTLE_CYCLES = 64
LOCK_TOLERANCE_HZ = 1e6
OFF_HARMONIC_HZ = 10e6

JOB_VARIABLE = "LEANLOCK_ACQUISITION_JOB"

# A threaded BLAS spins on idle cores inside the simulator, so the plant keeps to one thread.
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


class AcquisitionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Status:
    controls: Controls
    locked: int
    cal_done: int
    cal_fail: int


@functools.cache
def unpack(word):
    controls = Controls(band=word >> 12 & 15, step=word >> 11 & 1, arm=word >> 10 & 1,
                        mode=word >> 9 & 1, ring_rst=word >> 8 & 1, sweep=word >> 7 & 1,
                        preset=word >> 6 & 1, gear=word >> 5 & 1, pol=word >> 4 & 1,
                        dll_start=word >> 3 & 1)
    return Status(controls, word >> 2 & 1, word >> 1 & 1, word & 1)


@dataclass
class Run:
    """One calibration and what the plant did during it."""

    start_code: int
    phase: float
    outcome: str = "no_end"
    time_us: float = float("nan")
    end_band: int = -1
    end_frequency_hz: float = float("nan")
    presets: int = 0
    locked_off_harmonic: int = 0
    bands: list = field(default_factory=list)

    @property
    def true_lock(self):
        return self.outcome == "true_lock"


class Harness:
    """Steps the plant once per reference cycle against acquisition_top.

    The plant reads the logic outputs just after the falling clock edge, so it sees what the logic
    registered at the rising edge that opened the cycle, and its comparator result is captured at
    the next rising edge.
    """

    def __init__(self, dut):
        self.dut = dut
        self.controls = dut.controls
        self.window = dut.window
        self.falling = FallingEdge(dut.clk)

    def status(self):
        return unpack(self.controls.value.to_unsigned())

    async def reset(self, start_code, cycles=2):
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 0
        self.dut.start.value = start_code
        self.dut.window.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1

    async def write_register(self, address, value):
        """Write through the register port; takes one cycle in which the plant is not stepped."""
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.reg_we.value = 0

    async def cycle(self, plant):
        await self.falling
        status = self.status()
        hi, lo = plant.step(status.controls)
        # The logic samples the window on the next rising edge, so it is written at once; this
        # saves the simulator a read-write phase every cycle.
        self.window.value = Immediate(hi << 1 | lo)
        return status


async def calibrate_once(harness, plant, run, registers=(), cycle_limit=CYCLE_LIMIT, watch=None):
    """Calibrate from reset with the plant as given; fills in run and returns it.

    The time runs from the first cycle after the DLL wait to the rise of cal_done, and the run
    counts as true lock only if the loop then stays locked within LOCK_TOLERANCE_HZ of 3.2 GHz
    for SETTLE_CYCLES. watch(status, plant) may return an outcome, which ends the run.
    """
    await harness.reset(run.start_code)
    for address, value in registers:
        await harness.write_register(address, value)

    wait_end = None
    done_cycle = None
    last_band = None
    frequencies = []
    for cycle in range(cycle_limit):
        status = await harness.cycle(plant)
        controls = status.controls
        if controls.band != last_band:
            run.bands.append(controls.band)
            last_band = controls.band
        run.presets += controls.preset
        if status.locked and abs(plant.frequency - TARGET_HZ) > OFF_HARMONIC_HZ:
            run.locked_off_harmonic += 1
        if wait_end is None and (controls.preset or controls.gear):
            wait_end = cycle
        if watch is not None:
            verdict = watch(status, plant)
            if verdict:
                run.outcome = verdict
                break

        if done_cycle is None:
            if status.cal_fail:
                run.outcome = "cal_fail"
                break
            if status.cal_done:
                done_cycle = cycle
                start = wait_end if wait_end is not None else 0
                run.time_us = (cycle - start) * CYCLE_US
        else:
            frequencies.append(plant.frequency)
            if not (status.cal_done and status.locked):
                run.outcome = "lost_after_done"
                break
            if len(frequencies) == SETTLE_CYCLES:
                mean = sum(frequencies) / len(frequencies)
                run.outcome = "true_lock" if abs(mean - TARGET_HZ) < LOCK_TOLERANCE_HZ else "false_lock"
                break

    run.end_band = last_band
    run.end_frequency_hz = plant.frequency
    return run


def cpu_seconds():
    """CPU time of this process and its finished children, which include the simulator."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def start_runs(phases, seed):
    generator = random.Random(seed)
    return [(code, generator.random()) for code in range(CODES) for _ in range(phases)]


@cocotb.test()
async def calibrations(dut):
    job_path = Path(os.environ[JOB_VARIABLE])
    job = pickle.loads(job_path.read_bytes())
    params = job["params"]
    harness = Harness(dut)
    dut.rst_n.value = 0

    results = []
    for code, phase in job["runs"]:
        plant = Plant(params, phase=phase)
        run = await calibrate_once(harness, plant, Run(code, phase))
        results.append(run.__dict__)
    job_path.with_name("results.json").write_text(json.dumps(results))


def quietly(log, action):
    """Run action with this process's stdout and stderr going to the file log."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(log, "w") as file:
        os.dup2(file.fileno(), 1)
        os.dup2(file.fileno(), 2)
        try:
            return action()
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])


def build(folder):
    """Compile acquisition_top in folder/sim with cocotb's Icarus runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True)
    return runner


def simulate(folder, job, test_module, testcase):
    """Run one cocotb test on a fresh build in folder and return the parsed results.json."""
    from cocotb_tools.check_results import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("results.json",):
        (folder / name).unlink(missing_ok=True)
    job_path = folder / "job.pickle"
    job_path.write_bytes(pickle.dumps(job))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    def run():
        runner = build(folder)
        return runner.test(hdl_toplevel=TOPLEVEL, test_module=test_module, testcase=testcase,
                           build_dir=folder / "sim", test_dir=folder,
                           extra_env={JOB_VARIABLE: str(job_path), **SINGLE_THREAD})

    # The simulator's log goes to a file, so that none of its lines reads as a bench figure.
    log = folder / "simulation.log"
    try:
        tests, failures = get_results(quietly(log, run))
    except Exception as error:
        raise AcquisitionError(f"calibration simulation in {folder} failed: {error}; see {log}") from None
    results_path = folder / "results.json"
    if tests != 1 or failures or not results_path.exists():
        raise AcquisitionError(f"calibration simulation in {folder} failed ({failures} of {tests} tests); "
                               f"see {log}")
    return json.loads(results_path.read_text())


def calibrate_all(params, folder, phases=32, seed=1):
    """Calibrate the RTL around the plant from every start code and `phases` start phases each.

    The start code is the logic's START_CODE parameter: acquisition_top holds one copy of the
    logic per code and clocks only the selected one, so each run is a cold start from reset with
    the DLL taken as locked and the bank override released. Returns worst_us (longest time to
    true lock over the runs that reached it), uncorrected (start codes with any run that ended
    anywhere but true lock at 3.2 GHz), runs (every run as a dict) and cpu_s.
    """
    if phases < 1:
        raise ValueError("phases must be at least 1")
    params.check()
    started = cpu_seconds()
    job = {"params": params, "runs": start_runs(phases, seed)}
    runs = simulate(folder, job, "model.acquisition", "calibrations")
    if len(runs) != len(job["runs"]):
        raise AcquisitionError(f"{len(runs)} of {len(job['runs'])} calibrations came back")

    locked_times = [run["time_us"] for run in runs if run["outcome"] == "true_lock"]
    uncorrected = sorted({run["start_code"] for run in runs if run["outcome"] != "true_lock"})
    return {
        "worst_us": max(locked_times) if locked_times else float("inf"),
        "uncorrected": uncorrected,
        "runs": runs,
        "cpu_s": cpu_seconds() - started,
    }
