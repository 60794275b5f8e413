"""cocotb cases for leanlock_ctrl around a behavioural loop and aux sampler."""

import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import afc_table

OUTPUTS = ["band", "step", "arm", "mode", "ring_rst", "sweep", "preset", "gear", "pol",
           "dll_start", "locked", "cal_done", "cal_fail", "reg_rdata"]

ADDR_OVERRIDE = 0
ADDR_LOCK_THRESHOLD = 1
ADDR_POLARITY = 2
ADDR_CODES_PER_HARMONIC = 3
ADDR_RECHECK_PERIOD = 4
ADDR_STATUS = 5
ADDR_WARM_START = 6
ADDR_HARMONIC = 7

SWEEP_STATE = 2
SWEEP_GAP = 4
GEAR_HOLD = 24


class Plant:
    """Loop and aux sampler seen through the window comparator, sampled at the falling clock edge.

    harmonic_of_band maps the bank code to the harmonic the loop settles on, or None where it never
    locks. The aux select and result follow the aux block's rules: ring_rst sets tap 15, each step
    change moves one tap down, and each arm rising edge gives one result, held until the next.
    """

    def __init__(self, dut, harmonic_of_band, patterns=None):
        self.dut = dut
        self.harmonic_of_band = harmonic_of_band
        self.patterns = patterns or {}
        self.tap = 15
        self.last_step = 0
        self.last_arm = 0
        self.arm_delay = None
        self.aux_code = "0"
        self.beat = 0
        self.cycle = 0
        self.loss_cycles = 0
        self.log = []

    def pattern(self, harmonic, polarity):
        if (harmonic, polarity) in self.patterns:
            return self.patterns[(harmonic, polarity)]
        return afc_table.pattern_of(32, harmonic, polarity)

    def main_code(self, band):
        if self.loss_cycles:
            self.loss_cycles -= 1
            return "H"
        harmonic = self.harmonic_of_band(band)
        if harmonic is None:
            self.beat += 1
            return "HL"[self.beat % 2]
        if int(self.dut.sweep.value) or int(self.dut.preset.value):
            return "H"
        return "0"

    def drive(self, code):
        self.dut.hi.value = int(code == "H")
        self.dut.lo.value = int(code == "L")

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.cycle += 1
            band = int(self.dut.band.value)
            step = int(self.dut.step.value)
            arm = int(self.dut.arm.value)
            polarity = int(self.dut.pol.value)

            if int(self.dut.ring_rst.value):
                self.tap = 15
            elif step != self.last_step:
                self.tap = (self.tap - 1) % 16
            self.last_step = step

            if arm and not self.last_arm:
                self.arm_delay = 1
            elif self.arm_delay is not None:
                self.arm_delay -= 1
                if self.arm_delay == 0:
                    harmonic = self.harmonic_of_band(band)
                    pattern = self.pattern(harmonic if harmonic is not None else 0, polarity)
                    self.aux_code = pattern[self.tap]
                    self.log.append((self.tap, self.aux_code))
                    self.arm_delay = None
            self.last_arm = arm

            if int(self.dut.mode.value):
                self.drive(self.aux_code)
            else:
                self.drive(self.main_code(band))


async def reset(dut, cycles=3):
    dut.rst_n.value = 0
    dut.hi.value = 0
    dut.lo.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def write_register(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


def signed4(value):
    return value - 16 if value & 8 else value


async def wait_for(dut, name, value, limit):
    for cycle in range(limit):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        if int(getattr(dut, name).value) == value:
            return cycle
    raise AssertionError(f"{name} did not reach {value} within {limit} cycles")


class Recorder:
    """Counts output events cycle by cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.counts = {"preset": 0, "sweep_starts": 0, "ring_rst": 0, "arm_rises": 0, "step_changes": 0}
        self.bands = []
        self.locked_bands = set()
        self.faults = []

    async def run(self):
        # Near a harmonic the sweep output pulses one cycle in four, so a sweep start is a rise
        # after more than three low cycles.
        last = {"sweep": 0, "arm": 0, "step": 0}
        sweep_low = SWEEP_GAP
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ns")
            now = {name: int(getattr(self.dut, name).value) for name in ("sweep", "arm", "step")}
            self.counts["preset"] += int(self.dut.preset.value)
            self.counts["ring_rst"] += int(self.dut.ring_rst.value)
            self.counts["sweep_starts"] += int(now["sweep"] and sweep_low >= SWEEP_GAP)
            sweep_low = 0 if now["sweep"] else sweep_low + 1
            self.counts["arm_rises"] += int(now["arm"] and not last["arm"])
            self.counts["step_changes"] += int(now["step"] != last["step"])
            if int(self.dut.ring_rst.value) and (now["step"] or now["arm"]):
                self.faults.append("step or arm high during ring_rst")
            if now["arm"] and not int(self.dut.mode.value):
                self.faults.append("arm high in mode 0")
            band = int(self.dut.band.value)
            if int(self.dut.locked.value):
                self.locked_bands.add(band)
            if not self.bands or self.bands[-1] != band:
                self.bands.append(band)
            last = now


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    # hi and lo stay undriven, as from an unpowered comparator
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    await Timer(1, unit="ns")
    for cycle in range(60):
        if cycle == 3:
            dut.rst_n.value = 1
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{name} = {value} at cycle {cycle}"
    assert int(dut.dll_start.value) == 1

    defaults = {ADDR_OVERRIDE: 0x08, ADDR_LOCK_THRESHOLD: 64, ADDR_POLARITY: 0,
                ADDR_CODES_PER_HARMONIC: 4, ADDR_RECHECK_PERIOD: 16, ADDR_WARM_START: 0,
                ADDR_HARMONIC: 0}
    for address, value in defaults.items():
        assert await read_register(dut, address) == value, f"register {address}"
    assert await read_register(dut, ADDR_STATUS) == 0x08


async def check_true_lock(dut, patterns):
    plant = Plant(dut, lambda band: 0, patterns)
    recorder = Recorder(dut)
    await reset(dut)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())

    await wait_for(dut, "cal_done", 1, 900)
    assert int(dut.locked.value) == 1
    assert int(dut.gear.value) == 0
    assert int(dut.mode.value) == 0
    assert await read_register(dut, ADDR_HARMONIC) == 0x80
    assert await read_register(dut, ADDR_STATUS) == 0xC8
    assert recorder.counts["preset"] == 16
    assert recorder.counts["sweep_starts"] == 1
    assert recorder.counts["ring_rst"] == 2
    assert recorder.counts["arm_rises"] == 16
    assert recorder.counts["step_changes"] == 15
    assert [tap for tap, _ in plant.log] == list(range(15, -1, -1))
    assert recorder.faults == []


@cocotb.test()
async def true_lock_ends_calibration(dut):
    await check_true_lock(dut, {})


@cocotb.test()
async def true_lock_with_late_tap0_ends_calibration(dut):
    # Tap 0 sits 25 ps late at 345 mV, so every tap reads high, as in R6
    patterns = {(0, 0): afc_table.pattern_of(32, 0, 0, amplitude=0.345, skew=25e-12)}
    assert patterns[(0, 0)] == "H" * 16
    await check_true_lock(dut, patterns)


@cocotb.test()
async def sweep_stops_after_six_equal_codes(dut):
    plant = Plant(dut, lambda band: 0)
    script = {"codes": "HHHHHL" * 30 + "H0H0H0H0H0H" + "0" * 200, "index": 0}

    def main_code(band):
        if script["index"] == 0 and not int(dut.sweep.value):
            return "0"
        code = script["codes"][script["index"]]
        script["index"] += 1
        return code

    # The sweep output pulses once the codes agree, so the state itself shows the stop.
    plant.main_code = main_code
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "sweep", 1, 200)
    cycles = await wait_for(dut, "state", SWEEP_STATE + 1, 300)
    # 180 codes that never give six equal in a row, then the sixth H among zeros; the input flop adds a cycle
    assert cycles == 180 + 11


@cocotb.test()
async def slow_sweep_holds_until_the_beat_is_fast(dut):
    plant = Plant(dut, lambda band: 0)
    slow = "HHHH" + "00LL00HH" * 6
    fast = "HL" * 12
    script = {"codes": slow + fast + "H" * 6, "index": 0, "sweep": []}

    def main_code(band):
        if int(dut.state.value) != SWEEP_STATE or script["index"] >= len(script["codes"]):
            return "0"
        script["sweep"].append(int(dut.sweep.value))
        code = script["codes"][script["index"]]
        script["index"] += 1
        return code

    plant.main_code = main_code
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "state", SWEEP_STATE + 1, 400)

    # Runs of two broken by zeros keep the slow rate, and opposite codes in a row end it. The input
    # flop, the run count and the output flop add three cycles.
    pulses = script["sweep"]
    during_slow = pulses[8:len(slow) + 3]
    during_fast = pulses[len(slow) + 6:len(slow) + len(fast)]
    assert sum(during_slow) <= len(during_slow) // 4 + 1, f"sweep {during_slow} while the beat is slow"
    assert all(during_fast), f"sweep {during_fast} while the beat is fast"


@cocotb.test()
async def failed_pull_in_moves_the_code_up_with_a_preset(dut):
    # Code 8 stops the sweep and then beats for ever; code 9 locks on the true harmonic.
    plant = Plant(dut, lambda band: 0)
    recorder = Recorder(dut)
    beat = {"count": 0}

    def main_code(band):
        if band != 8:
            return "H" if int(dut.sweep.value) or int(dut.preset.value) else "0"
        if int(dut.state.value) == SWEEP_STATE:
            return "H"
        beat["count"] += 1
        return "HHH000LLL000"[beat["count"] % 12]

    plant.main_code = main_code
    await reset(dut)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_done", 1, 1500)
    assert recorder.bands == [8, 9]
    assert recorder.counts["preset"] == 2 * 16
    assert int(dut.locked.value) == 1 and int(dut.band.value) == 9
    assert await read_register(dut, ADDR_HARMONIC) == 0x80
    assert recorder.faults == []


async def gear_edges(dut):
    """Clock edges from the one before mode rose until the acquisition gear drops."""
    assert int(dut.gear.value) == 1
    edges = 1
    while int(dut.gear.value):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        edges += 1
        assert edges <= 2 * GEAR_HOLD, "the gear never dropped"
    return edges


@cocotb.test()
async def gear_drops_a_fixed_time_after_lock(dut):
    plant = Plant(dut, lambda band: 0)
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "mode", 1, 400)

    # Lock is taken on the edge before mode rises, and the gear drops GEAR_HOLD edges after it.
    assert await gear_edges(dut) == GEAR_HOLD
    for _ in range(20):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        assert int(dut.gear.value) == 0


@cocotb.test()
async def relock_holds_the_gear_again(dut):
    plant = Plant(dut, lambda band: 0)
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "cal_done", 1, 900)
    assert int(dut.gear.value) == 0

    plant.loss_cycles = 4
    await wait_for(dut, "locked", 0, 20)
    await wait_for(dut, "gear", 1, 20)
    await wait_for(dut, "mode", 1, 300)
    assert await gear_edges(dut) == GEAR_HOLD


@cocotb.test()
async def lock_needs_exactly_threshold_zero_codes(dut):
    plant = Plant(dut, lambda band: 0)
    run = {"zeros": 9, "count": 0}

    def main_code(band):
        if int(dut.sweep.value) or int(dut.preset.value):
            return "H"
        run["count"] += 1
        if run["count"] > run["zeros"]:
            run["count"] = 0
            return "H"
        return "0"

    plant.main_code = main_code
    await reset(dut)
    await write_register(dut, ADDR_LOCK_THRESHOLD, 10)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "gear", 1, 160)
    for _ in range(150):
        await RisingEdge(dut.clk)
        assert int(dut.mode.value) == 0, "lock declared after nine zero codes"
    run["zeros"] = 10
    await wait_for(dut, "mode", 1, 200)
    await wait_for(dut, "locked", 1, 200)


@cocotb.test()
async def false_lock_at_3p1_ghz_moves_the_code(dut):
    generator = random.Random(3)
    errors = [generator.uniform(-12e-12, 12e-12) for _ in range(16)]
    pattern = afc_table.pattern_of(32, -1, 0, amplitude=0.27, skew=-20e-12, tap_errors=errors)
    plant = Plant(dut, lambda band: 0 if band == 11 else -1, {(-1, 0): pattern})
    recorder = Recorder(dut)
    await reset(dut)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())

    await wait_for(dut, "mode", 1, 500)
    await wait_for(dut, "band", 11, 300)
    assert int(dut.locked.value) == 0, "lock reported before the read"
    assert signed4(await read_register(dut, ADDR_HARMONIC) & 0x0F) == -1
    assert await read_register(dut, ADDR_HARMONIC) & 0x80
    assert int(dut.band.value) == 8 + 4 - 1
    await wait_for(dut, "cal_done", 1, 1000)
    assert await read_register(dut, ADDR_HARMONIC) == 0x80
    assert recorder.bands == [8, 11]
    assert recorder.locked_bands == {11}, "lock reported at 3.1 GHz"
    assert recorder.counts["preset"] == 16, "the correction must sweep on with no preset"
    assert recorder.counts["sweep_starts"] == 2


@cocotb.test()
async def falling_edge_polarity_reads_3p3_ghz_pattern_as_below(dut):
    # With edge polarity 1, the pattern that reads +1 at polarity 0 means 3.1 GHz
    above = afc_table.pattern_of(32, 1, 0)
    plant = Plant(dut, lambda band: 0 if band == 11 else -1, {(-1, 1): above})
    await reset(dut)
    await write_register(dut, ADDR_POLARITY, 1)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "cal_done", 1, 2000)
    assert int(dut.pol.value) == 1
    assert int(dut.band.value) == 11


@cocotb.test()
async def warm_start_skips_preset_and_sweep(dut):
    plant = Plant(dut, lambda band: 0)
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_WARM_START, 0x10 | 5)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "gear", 1, 160)
    assert int(dut.band.value) == 5
    await wait_for(dut, "cal_done", 1, 400)
    assert recorder.counts["preset"] == 0
    assert recorder.counts["sweep_starts"] == 0
    assert int(dut.band.value) == 5


@cocotb.test()
async def highest_lock_threshold_still_calibrates(dut):
    plant = Plant(dut, lambda band: 0)
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_LOCK_THRESHOLD, 255)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_done", 1, 1400)
    assert recorder.counts["sweep_starts"] == 1, "the pull-in limit restarted the sweep before the lock count"
    assert int(dut.cal_fail.value) == 0


@cocotb.test()
async def bank_override_holds_the_code(dut):
    plant = Plant(dut, lambda band: -1)
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_OVERRIDE, 0x10 | 3)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "locked", 1, 500)
    for _ in range(400):
        await RisingEdge(dut.clk)
    assert int(dut.locked.value) == 1
    assert int(dut.cal_done.value) == 0
    assert recorder.counts["ring_rst"] == 0
    assert set(recorder.bands) <= {8, 3}
    assert int(dut.band.value) == 3


@cocotb.test()
async def loss_of_lock_relocks_without_preset(dut):
    plant = Plant(dut, lambda band: 0)
    recorder = Recorder(dut)
    await reset(dut)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_done", 1, 900)

    plant.loss_cycles = 4
    await wait_for(dut, "locked", 0, 20)
    await wait_for(dut, "locked", 1, 300)
    assert int(dut.gear.value) == 0
    for _ in range(200):
        await RisingEdge(dut.clk)
    assert int(dut.cal_done.value) == 1
    assert recorder.counts["preset"] == 16
    assert recorder.counts["sweep_starts"] == 1
    assert recorder.counts["ring_rst"] == 4, "a relock must re-read the pattern"
    assert recorder.faults == []


@cocotb.test()
async def short_loss_is_ignored(dut):
    plant = Plant(dut, lambda band: 0)
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "cal_done", 1, 900)
    plant.loss_cycles = 3
    for _ in range(20):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        assert int(dut.locked.value) == 1


@cocotb.test()
async def periodic_recheck_keeps_true_lock(dut):
    plant = Plant(dut, lambda band: 0)
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_RECHECK_PERIOD, 8)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_done", 1, 900)
    start = recorder.counts["ring_rst"]
    for _ in range(3 * (256 + 140)):
        await RisingEdge(dut.clk)
        assert int(dut.cal_done.value) == 1
        assert int(dut.locked.value) == 1
    assert recorder.counts["ring_rst"] - start == 3 * 2


@cocotb.test()
async def failed_recheck_moves_the_code(dut):
    state = {"harmonic": 0}
    plant = Plant(dut, lambda band: 0 if band == 3 else state["harmonic"])
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_RECHECK_PERIOD, 8)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_done", 1, 900)

    # The loop has slipped to 3.3 GHz without the main window noticing
    state["harmonic"] = 1
    await wait_for(dut, "cal_done", 0, 500)
    assert int(dut.band.value) == 8 - 4 - 1
    assert int(dut.locked.value) == 0
    assert signed4(await read_register(dut, ADDR_HARMONIC) & 0x0F) == 1
    await wait_for(dut, "cal_done", 1, 1000)
    assert recorder.counts["preset"] == 16


@cocotb.test()
async def eight_attempts_end_in_cal_fail(dut):
    plant = Plant(dut, lambda band: 1)
    recorder = Recorder(dut)
    await reset(dut)
    await write_register(dut, ADDR_CODES_PER_HARMONIC, 0)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_fail", 1, 5000)
    assert recorder.counts["ring_rst"] == 8 * 2
    assert recorder.bands == [8, 7, 6, 5, 4, 3, 2, 1]
    assert int(dut.cal_done.value) == 0


@cocotb.test()
async def second_hit_on_the_top_code_ends_in_cal_fail(dut):
    plant = Plant(dut, lambda band: -1)
    recorder = Recorder(dut)
    await reset(dut)
    cocotb.start_soon(plant.run())
    cocotb.start_soon(recorder.run())
    await wait_for(dut, "cal_fail", 1, 5000)
    assert recorder.bands == [8, 11, 14, 15]
    assert recorder.counts["ring_rst"] == 4 * 2


def park_at_half_harmonic(dut, plant):
    """3.15 GHz: the main samples alternate in sign and, at 100 mV of 300 mV, both read zero (R1)."""
    # The oscillator keeps turning while the taps are read, so both use the plant's cycle count.
    phase = math.asin(0.1 / 0.3)

    def window(volts):
        return "H" if volts > 0.15 else "L" if volts < -0.15 else "0"

    def main_code(band):
        return window(0.3 * math.sin(phase + math.pi * plant.cycle))

    def aux_pattern(harmonic, polarity):
        return "".join(window(0.3 * math.sin(phase + math.pi * plant.cycle + 2 * math.pi * 31.5 * k / 16))
                       for k in range(16))

    plant.main_code = main_code
    plant.pattern = aux_pattern


@cocotb.test()
async def half_harmonic_does_not_stop_the_sweep(dut):
    plant = Plant(dut, lambda band: 0)
    park_at_half_harmonic(dut, plant)
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "sweep", 1, 200)
    for _ in range(3000):
        await RisingEdge(dut.clk)
        assert int(dut.locked.value) == 0, "lock reported at 3.15 GHz"


@cocotb.test()
async def half_harmonic_after_warm_start_never_reports_lock(dut):
    plant = Plant(dut, lambda band: 0)
    park_at_half_harmonic(dut, plant)
    await reset(dut)
    await write_register(dut, ADDR_WARM_START, 0x10 | 7)
    cocotb.start_soon(plant.run())
    for _ in range(3000):
        await RisingEdge(dut.clk)
        assert int(dut.locked.value) == 0, "lock reported at 3.15 GHz"


@cocotb.test()
async def loop_that_never_locks_ends_in_cal_fail(dut):
    plant = Plant(dut, lambda band: None)
    await reset(dut)
    cocotb.start_soon(plant.run())
    await wait_for(dut, "cal_fail", 1, 9000)
    assert int(dut.locked.value) == 0
    assert int(dut.cal_done.value) == 0
    assert int(dut.sweep.value) == 0
    assert int(dut.preset.value) == 0
