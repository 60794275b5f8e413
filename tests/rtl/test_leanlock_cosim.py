import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
VVP = ROOT / "build" / "rtl" / "leanlock.vvp"
SOURCES = ["rtl/afc_table_pkg.sv", "rtl/leanlock_ctrl.sv", "rtl/leanlock_cosim.sv"]
OUTPUTS = ("band3 band2 band1 band0 step arm mode ring_rst sweep preset gear pol "
           "dll_start locked cal_done cal_fail r7 r6 r5 r4 r3 r2 r1 r0").split()
TIMES_NS = [20, 40, 100, 400, 1590]

# reg_addr is held at 5 (status), so reg_rdata shows the band code.
DECK = """leanlock_ctrl through d_cosim, reset smoke test
vclk clk 0 pulse(0 1.8 5n 0.3n 0.3n 4.7n 10n)
vrst rst_n 0 pwl(0 0 33n 0 33.3n 1.8)
vzero zero 0 0
vone one 0 1.8

aadc [clk rst_n zero zero zero one zero one zero zero zero zero zero zero zero zero]
+ [d_clk d_rst_n d_hi d_lo d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

actrl [d_clk d_rst_n d_hi d_lo d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [{digital}] leanlock
.model leanlock d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p

adac [{digital}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

.control
set num_threads=1
tran 20p 1600n
{measures}
meas tran preset_on when v(preset)=0.9 rise=1
meas tran preset_off when v(preset)=0.9 fall=1
.endc
.end
"""


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    VVP.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(VVP), "-s", "leanlock_cosim", *SOURCES],
                   cwd=ROOT, check=True)
    deck = tmp_path_factory.mktemp("cosim") / "smoke.sp"
    deck.write_text(DECK.format(
        digital=" ".join(f"d_{name}" for name in OUTPUTS),
        analog=" ".join(OUTPUTS),
        vvp=VVP,
        measures="\n".join(f"meas tran {name}_{time} find v({name}) at={time}n"
                           for time in TIMES_NS for name in OUTPUTS)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s+=\s+([-+0-9.e]+)", result.stdout, re.MULTILINE)}
    expected = len(OUTPUTS) * len(TIMES_NS) + 2
    assert len(values) == expected, f"{len(values)} of {expected} measurements found"
    return values


def level(measures, name, time):
    volts = measures[f"{name}_{time}"]
    assert volts < 0.1 or volts > 1.7, f"{name} = {volts} V at {time} ns"
    return int(volts > 0.9)


def test_every_output_is_known(measures):
    for time in TIMES_NS:
        for name in OUTPUTS:
            level(measures, name, time)


def test_reset_values(measures):
    assert level(measures, "dll_start", 20) == 0
    assert [level(measures, f"band{bit}", 20) for bit in (3, 2, 1, 0)] == [1, 0, 0, 0]
    status = [level(measures, f"r{bit}", 20) for bit in range(7, -1, -1)]
    assert status == [0, 0, 0, 0, 1, 0, 0, 0]


def test_sequence_after_reset(measures):
    assert level(measures, "dll_start", 40) == 1
    # The first rising edge after reset is at 35 ns; the DLL wait takes 128 cycles, the preset 16.
    assert measures["preset_on"] == pytest.approx(1305.5e-9, abs=0.5e-9)
    assert measures["preset_off"] - measures["preset_on"] == pytest.approx(160e-9, abs=0.1e-9)
    assert level(measures, "sweep", 1590) == 1
    assert level(measures, "gear", 1590) == 1
