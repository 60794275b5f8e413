"""Cases of the logic bench: leanlock_ctrl closing its loops around the typical plant."""

import random

import cocotb
import numpy as np

from model.acquisition import TARGET_HZ, Harness, Run, calibrate_once
from model.params import TAPS, Band, LoopParams
from model.plant import Plant

ADDR_LOCK_THRESHOLD = 1
ADDR_POLARITY = 2
ADDR_WARM_START = 6

# Typical figures, each from the sign-off run of the schematics at tt
VCO_BAND_BOTTOM_HZ = 2.937e9         # vco bench, band_bottom
VCO_BAND_TOP_HZ = 3.467e9            # vco bench, band_top
VCO_GAIN_LOW_HZ_PER_V = 124e6        # vco bench, band gain fitted over 0.35 to 1.45 V, code 0
VCO_GAIN_HIGH_HZ_PER_V = 161e6       # vco bench, same fit, code 15
BUFFER_AMPLITUDE_V = 0.300           # vco bench, sampler buffer amplitude
SAMPLER_GAIN_V_PER_RAD = 0.233       # detector bench
GM_S = -25.6e-6                      # detector bench
GEAR_RATIO = 3.78                    # detector bench, acquisition gear Gm ratio
TRACK_GAIN = SAMPLER_GAIN_V_PER_RAD / BUFFER_AMPLITUDE_V    # 0.78

# The shipped decoder table is generated for the buffer amplitude at the aux comparator.
AUX_AMPLITUDE_V = BUFFER_AMPLITUDE_V

# Values of the plan, not yet measured on their own bench
R_OHM = 12e3
C1_F = 33e-12
C2_F = 2.2e-12
PULSE_S = 1.25e-9
LOOP_DELAY_S = 1.875e-9              # pump pulse from tap 2 to tap 4
SWEEP_A = 15e-6
VPRESET_V = 0.35
WINDOW_V = 0.150

SKEW_LIMIT_S = 26e-12
TAP_ERROR_LIMIT_S = 12e-12
KTC_NOISE_V = 1.5e-3


def typical_params(**changes):
    bands = []
    span = 1.45 - 0.35
    vctrl = np.array([0.35, 1.45])
    for code in range(16):
        gain = VCO_GAIN_LOW_HZ_PER_V + (VCO_GAIN_HIGH_HZ_PER_V - VCO_GAIN_LOW_HZ_PER_V) * code / 15
        top_bottom = VCO_BAND_TOP_HZ - VCO_GAIN_HIGH_HZ_PER_V * span
        bottom = VCO_BAND_BOTTOM_HZ + (top_bottom - VCO_BAND_BOTTOM_HZ) * code / 15
        bands.append(Band(code, vctrl, bottom + gain * (vctrl - 0.35)))
    values = dict(corner="tt", bands=bands, amplitude_v=BUFFER_AMPLITUDE_V, track_gain=TRACK_GAIN,
                  aux_amplitude_v=AUX_AMPLITUDE_V, window_hi_v=WINDOW_V, window_lo_v=-WINDOW_V,
                  gm_s=GM_S, gear_ratio=GEAR_RATIO, pulse_s=PULSE_S, r_ohm=R_OHM, c1_f=C1_F,
                  c2_f=C2_F, sweep_a=SWEEP_A, vpreset_v=VPRESET_V, loop_delay_s=LOOP_DELAY_S)
    values.update(changes)
    return LoopParams(**values)


class FixedPlant(Plant):
    """A plant whose oscillator stays at one frequency whatever the code and vctrl."""

    def __init__(self, params, frequency_hz, **options):
        self.fixed_hz = frequency_hz
        super().__init__(params, **options)

    def oscillator_hz(self, band, vctrl):
        return self.fixed_hz


class ScriptedAuxPlant(Plant):
    """A plant whose aux sampler shows a set code at each tap."""

    def __init__(self, params, codes, **options):
        self.codes = codes
        super().__init__(params, **options)

    def aux_volts(self, tap):
        return {"H": 0.3, "0": 0.0, "L": -0.3}[self.codes[tap]]


def expect(condition, message, misses):
    if not condition:
        misses.append(message)


def describe(run):
    return (f"start {run.start_code}, phase {run.phase:.3f}: {run.outcome} after {run.time_us:.2f} us, "
            f"codes {run.bands}, {run.presets} preset cycles, {run.locked_off_harmonic} cycles locked "
            f"off 3.2 GHz")


def check_true_lock(run, misses):
    expect(run.true_lock, f"no true lock: {describe(run)}", misses)
    expect(run.locked_off_harmonic == 0, f"lock reported off 3.2 GHz: {describe(run)}", misses)


def finish(dut, misses):
    for message in misses:
        dut._log.error(message)
    assert not misses, f"{len(misses)} checks failed"


async def locked_cycles(harness, plant, cycles, registers=(), start_code=8):
    """Reset, write the registers and step the plant; returns the cycles with locked high."""
    await harness.reset(start_code)
    for address, value in registers:
        await harness.write_register(address, value)
    locked = 0
    for _ in range(cycles):
        status = await harness.cycle(plant)
        locked += status.locked
    return locked


# Cases

@cocotb.test()
async def every_start_code_reaches_true_lock(dut):
    harness = Harness(dut)
    generator = random.Random(11)
    misses = []
    for code in range(16):
        phase = generator.random()
        run = await calibrate_once(harness, Plant(typical_params(), phase=phase), Run(code, phase))
        dut._log.info(describe(run))
        check_true_lock(run, misses)
    finish(dut, misses)


@cocotb.test()
async def parked_at_3p15_ghz_never_reports_lock(dut):
    harness = Harness(dut)
    misses = []
    for warm in (False, True):
        for phase in (0.0, 0.02, 0.25, 0.47):
            plant = FixedPlant(typical_params(), 3.15e9, phase=phase)
            registers = [(ADDR_WARM_START, 0x10 | 7)] if warm else []
            locked = await locked_cycles(harness, plant, 4000, registers)
            expect(locked == 0, f"3.15 GHz, warm start {warm}, phase {phase}: locked for {locked} cycles",
                   misses)
    finish(dut, misses)


@cocotb.test()
async def warm_start_at_3p15_ghz_reaches_true_lock(dut):
    # The free plant parks at 3.15 GHz by itself: the alternate pump charges cancel and the
    # samples settle on alternate zero crossings.
    harness = Harness(dut)
    misses = []
    params = typical_params()
    for code in (7, 9):
        for phase in (0.0, 0.3):
            plant = Plant(params, phase=phase, vctrl=params.bands[code].vctrl_for(3.15e9))
            run = await calibrate_once(harness, plant, Run(code, phase), registers=[(ADDR_WARM_START, 0x10 | code)])
            dut._log.info(f"warm start at 3.15 GHz: {describe(run)}")
            check_true_lock(run, misses)
    finish(dut, misses)


@cocotb.test()
async def falling_edge_polarity_reaches_true_lock(dut):
    harness = Harness(dut)
    misses = []
    for code in (2, 8, 13):
        plant = Plant(typical_params(), phase=0.2)
        run = await calibrate_once(harness, plant, Run(code, 0.2), registers=[(ADDR_POLARITY, 1)])
        dut._log.info(f"edge polarity 1: {describe(run)}")
        check_true_lock(run, misses)
    finish(dut, misses)


@cocotb.test()
async def parked_at_3p175_ghz_never_reports_lock(dut):
    harness = Harness(dut)
    misses = []
    for warm in (False, True):
        for phase in (0.0, 0.0625, 0.125):
            plant = FixedPlant(typical_params(), 3.175e9, phase=phase)
            registers = [(ADDR_WARM_START, 0x10 | 7)] if warm else []
            locked = await locked_cycles(harness, plant, 4000, registers)
            expect(locked == 0, f"3.175 GHz, warm start {warm}, phase {phase}: locked for {locked} cycles",
                   misses)
    finish(dut, misses)


@cocotb.test()
async def loop_that_can_never_lock_ends_in_cal_fail(dut):
    # 3.137 GHz beats 37 MHz against the nearest harmonic, so no code ever pulls in
    harness = Harness(dut)
    misses = []
    plant = FixedPlant(typical_params(), 3.137e9, phase=0.1)
    run = await calibrate_once(harness, plant, Run(8, 0.1))
    dut._log.info(describe(run))
    expect(run.outcome == "cal_fail", f"expected cal_fail: {describe(run)}", misses)
    expect(run.locked_off_harmonic == 0, f"lock reported: {describe(run)}", misses)
    finish(dut, misses)


@cocotb.test()
async def highest_lock_threshold_reaches_true_lock(dut):
    harness = Harness(dut)
    misses = []
    for code in (4, 8, 12):
        plant = Plant(typical_params(), phase=0.3)
        run = await calibrate_once(harness, plant, Run(code, 0.3), registers=[(ADDR_LOCK_THRESHOLD, 255)])
        dut._log.info(describe(run))
        check_true_lock(run, misses)
    finish(dut, misses)


@cocotb.test()
async def skew_and_tap_error_at_their_limits(dut):
    # At 26 ps and 300 mV the locked tap-0 sample sits on the 150 mV threshold, and kT/C noise
    # toggles its code from read to read.
    harness = Harness(dut)
    misses = []
    generator = random.Random(5)
    for skew in (SKEW_LIMIT_S, -SKEW_LIMIT_S):
        for errors in ([TAP_ERROR_LIMIT_S] * TAPS,
                       [generator.choice((-1, 1)) * TAP_ERROR_LIMIT_S for _ in range(TAPS)]):
            # tap 0's own error is held at zero so that its sample stays on the edge
            errors = [0.0] + errors[1:]
            params = typical_params(skew_s=skew, tap_error_s=np.array(errors))
            for code in (4, 8, 12):
                plant = Plant(params, phase=0.6, noise_v=KTC_NOISE_V, seed=code)
                edge = params.aux_amplitude_v * abs(np.sin(2 * np.pi * TARGET_HZ * skew))
                expect(abs(edge - WINDOW_V) < 1e-3, f"tap-0 sample at {edge * 1e3:.1f} mV, not on the edge",
                       misses)
                run = await calibrate_once(harness, plant, Run(code, 0.6))
                dut._log.info(f"skew {skew * 1e12:+.0f} ps: {describe(run)}")
                check_true_lock(run, misses)
    finish(dut, misses)


def scripted_codes():
    # neighbouring taps always differ, so a read that slips by one tap shows
    return "".join("H0L"[tap % 3] for tap in range(TAPS))


async def read_pattern(dut, harness, plant, start_code=8, cycles=1500):
    """Run until the first pattern read ends and return the captured codes, tap 0 first."""
    await harness.reset(start_code)
    await harness.write_register(ADDR_WARM_START, 0x10 | start_code)
    reading = False
    ctrl = dut.copies[start_code].ctrl
    for _ in range(cycles):
        status = await harness.cycle(plant)
        if status.controls.mode:
            reading = True
        elif reading:
            high = ctrl.high_pattern.value.to_unsigned()
            low = ctrl.low_pattern.value.to_unsigned()
            return "".join("H" if high >> tap & 1 else "L" if low >> tap & 1 else "0" for tap in range(TAPS))
    return None


@cocotb.test()
async def every_tap_reads_its_own_code(dut):
    harness = Harness(dut)
    misses = []
    codes = scripted_codes()
    plant = ScriptedAuxPlant(typical_params(), codes, phase=0.0,
                             vctrl=typical_params().bands[8].vctrl_for(TARGET_HZ))
    pattern = await read_pattern(dut, harness, plant)
    expect(pattern == codes, f"read {pattern}, expected {codes}", misses)
    finish(dut, misses)


@cocotb.test()
async def read_from_a_ring_left_mid_count(dut):
    harness = Harness(dut)
    misses = []
    codes = scripted_codes()
    plant = ScriptedAuxPlant(typical_params(), codes, phase=0.0,
                             vctrl=typical_params().bands[8].vctrl_for(TARGET_HZ))
    plant.tap = 6
    plant.step_sync, plant.step_seen = 1, 0
    plant.arm_sync, plant.arm_seen = 1, 0
    pattern = await read_pattern(dut, harness, plant)
    expect(pattern == codes, f"read {pattern}, expected {codes}", misses)
    finish(dut, misses)


@cocotb.test()
async def frequency_step_after_lock_relocks_without_preset(dut):
    harness = Harness(dut)
    misses = []
    for step_hz in (-6e6, 4e6):
        plant = Plant(typical_params(), phase=0.4)
        run = await calibrate_once(harness, plant, Run(8, 0.4))
        check_true_lock(run, misses)

        plant.frequency_offset_hz = step_hz
        lost = presets = 0
        relocked = None
        for cycle in range(4000):
            status = await harness.cycle(plant)
            presets += status.controls.preset
            lost = lost or not status.locked
            if lost and status.locked and status.cal_done and relocked is None:
                relocked = cycle
            if relocked is not None and cycle > relocked + 64:
                break
        dut._log.info(f"step {step_hz / 1e6:+.0f} MHz: lost {bool(lost)}, relocked after {relocked} cycles, "
                      f"{presets} preset cycles, {plant.frequency / 1e9:.5f} GHz")
        expect(lost, f"step {step_hz:+.0f} Hz: lock never lost, so the case shows nothing", misses)
        expect(relocked is not None, f"step {step_hz:+.0f} Hz: no relock in 4000 cycles", misses)
        expect(presets == 0, f"step {step_hz:+.0f} Hz: {presets} preset cycles", misses)
        expect(abs(plant.frequency - TARGET_HZ) < 1e6, f"step {step_hz:+.0f} Hz: ended at {plant.frequency:.6g} Hz",
               misses)
    finish(dut, misses)


@cocotb.test()
async def dll_slower_than_the_wait(dut):
    harness = Harness(dut)
    misses = []
    for code in (4, 8, 12):
        plant = Plant(typical_params(), phase=0.7, dll_lock_cycles=300)
        run = await calibrate_once(harness, plant, Run(code, 0.7))
        dut._log.info(f"DLL locking in 300 cycles: {describe(run)}")
        check_true_lock(run, misses)
    finish(dut, misses)
