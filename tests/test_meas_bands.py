import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VOLTAGES = (0.35, 0.625, 0.90, 1.175, 1.45)


def table(rising=True):
    """Bands whose worst gain, amplitude and step sit at the low codes or the high ones.

    The gain moves by 2 MHz/V a code, so a step at mid vctrl is the step of
    the band bottoms plus or minus 1.1 MHz.
    """
    order = list(range(16)) if rising else list(range(15, -1, -1))
    steps = [25.0] * 15
    steps[6 if rising else 8] = 20.0
    steps[11 if rising else 3] = 30.0

    rows = []
    base = 3050.0
    for code in range(16):
        rank = order[code]
        gain = 120.0 + 2.0 * rank
        amplitudes = tuple(a + 0.001 * rank for a in (0.300, 0.295, 0.290, 0.305, 0.310))
        for vctrl, amplitude in zip(VOLTAGES, amplitudes):
            mhz = base + gain * (vctrl - 0.35) + (4.0 if vctrl == 0.90 else 0.0)
            rows.append((code, vctrl, mhz * 1e6, amplitude))
        if code < 15:
            base += steps[code]
    return rows


def write(path, rows, stopped=()):
    path.write_text("".join(f"{code} {vctrl:.3f} {hz:.6e} {amp:.4f} {0 if (code, vctrl) in stopped else 1}\n"
                            for code, vctrl, hz, amp in rows))
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "meas.bands", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names))
    assert len(names) == 16 * 3 + 14 + sum(name.endswith("_gain_3g2_mhz_per_v") for name in names)
    return {name: float(value) for name, value in pairs}


def test_band_figures(tmp_path):
    # Rows in reverse order, as a bench may write them
    values = figures(write(tmp_path / "bands.dat", table()[::-1]))

    assert values["band0_fine_mhz"] == pytest.approx(1.1 * 120.0, abs=1e-3)
    assert values["band15_fine_mhz"] == pytest.approx(1.1 * 150.0, abs=1e-3)
    assert values["band7_gain_mhz_per_v"] == pytest.approx(134.0, abs=1e-3)
    assert values["band7_amp_mv"] == pytest.approx(297.0)
    assert values["fine_min_mhz"] == pytest.approx(132.0, abs=1e-3)
    assert values["gain_min_mhz_per_v"] == pytest.approx(120.0, abs=1e-3)
    assert values["gain_max_mhz_per_v"] == pytest.approx(150.0, abs=1e-3)
    assert values["amp_min_mv"] == pytest.approx(290.0)
    assert values["amp_max_mv"] == pytest.approx(325.0)
    assert values["step_min_mhz"] == pytest.approx(21.1, abs=1e-3)
    assert values["step_max_mhz"] == pytest.approx(31.1, abs=1e-3)
    assert values["band_bottom_ghz"] == pytest.approx(3.050, abs=1e-6)
    assert values["band_top_ghz"] == pytest.approx((3050 + 375 + 165) / 1e3, abs=1e-6)
    assert values["overlap_mhz"] == pytest.approx(132.0 - 25.0, abs=1e-3)


def test_band_figures_worst_at_high_codes(tmp_path):
    values = figures(write(tmp_path / "bands.dat", table(rising=False)))

    assert values["band0_fine_mhz"] == pytest.approx(1.1 * 150.0, abs=1e-3)
    assert values["band15_fine_mhz"] == pytest.approx(1.1 * 120.0, abs=1e-3)
    assert values["fine_min_mhz"] == pytest.approx(132.0, abs=1e-3)
    assert values["gain_min_mhz_per_v"] == pytest.approx(120.0, abs=1e-3)
    assert values["gain_max_mhz_per_v"] == pytest.approx(150.0, abs=1e-3)
    assert values["amp_min_mv"] == pytest.approx(290.0)
    assert values["amp_max_mv"] == pytest.approx(325.0)
    assert values["step_min_mhz"] == pytest.approx(18.9, abs=1e-3)
    assert values["step_max_mhz"] == pytest.approx(28.9, abs=1e-3)
    assert values["band_top_ghz"] == pytest.approx((3050 + 375 + 132) / 1e3, abs=1e-6)
    assert values["overlap_mhz"] == pytest.approx(1.1 * 122.0 - 25.0, abs=1e-3)


def test_gap_between_bands_reads_negative(tmp_path):
    rows = [(code, v, hz + (200e6 if code >= 9 else 0), amp) for code, v, hz, amp in table()]
    values = figures(write(tmp_path / "bands.dat", rows))
    assert values["overlap_mhz"] == pytest.approx(1.1 * 136.0 - 225.0, abs=1e-3)
    assert values["step_max_mhz"] == pytest.approx(226.1, abs=1e-3)


def test_bank_falling_with_code(tmp_path):
    values = figures(write(tmp_path / "bands.dat", [(15 - code, v, hz, amp) for code, v, hz, amp in table()]))
    assert values["overlap_mhz"] == pytest.approx(132.0 - 25.0, abs=1e-3)
    assert values["step_min_mhz"] == pytest.approx(-31.1, abs=1e-3)
    assert values["step_max_mhz"] == pytest.approx(-21.1, abs=1e-3)


def segmented(gains):
    """Bands 2905 + 25 code MHz at 0.35 V, rising by the given gain in each 0.275 V step.

    Bands 7 to 11 hold 3.2 GHz, at 120, 95, 70, 45 and 20 MHz above their bottoms.
    """
    rows = []
    for code in range(16):
        mhz = 2905.0 + 25.0 * code
        for k, vctrl in enumerate(VOLTAGES):
            if k:
                mhz += gains[k - 1] * 0.275
            rows.append((code, vctrl, mhz * 1e6, 0.300))
    return rows


@pytest.mark.parametrize("gains, expected", [
    ((100.0, 140.0, 160.0, 120.0), {7: 120.0, 8: 160.0, 9: 160.0, 10: 140.0, 11: 100.0}),
    ((120.0, 160.0, 140.0, 100.0), {7: 100.0, 8: 140.0, 9: 160.0, 10: 160.0, 11: 120.0}),
])
def test_gain_at_3g2(tmp_path, gains, expected):
    values = figures(write(tmp_path / "bands.dat", segmented(gains)))
    held = {int(name[4:].split("_")[0]): value for name, value in values.items()
            if name.endswith("_gain_3g2_mhz_per_v") and name.startswith("band")}
    assert held == pytest.approx(expected, abs=1e-3)
    assert values["gain_3g2_min_mhz_per_v"] == pytest.approx(100.0, abs=1e-3)
    assert values["gain_3g2_max_mhz_per_v"] == pytest.approx(160.0, abs=1e-3)
    assert values["gain_spread"] == pytest.approx(1.6, abs=1e-6)


def test_no_band_at_3g2(tmp_path):
    rows = [(code, v, hz - 600e6, amp) for code, v, hz, amp in segmented((100.0, 140.0, 160.0, 120.0))]
    rejected(write(tmp_path / "bands.dat", rows), "no band holds 3.2 GHz")


def rejected(path, message):
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.dat", "cannot read")


@pytest.mark.parametrize("line, message", [
    ("3 0.90 3.1e9 0.3\n", "expected code"),
    ("3 0.90 3.1e9 0.3 1 7\n", "expected code"),
    ("3 0.90 3.1GHz 0.3 1\n", "not a number"),
    ("16 0.90 3.1e9 0.3 1\n", "code 16"),
    ("3 1.00 3.1e9 0.3 1\n", "vctrl 1.0"),
    ("3 0.90 3.1e9 nan 1\n", "out of range"),
    ("3 0.90 0 0.3 1\n", "out of range"),
    ("3 0.90 3.1e9 0.3 2\n", "not 0 or 1"),
    ("3 0.90 3.1e9 0.3 1\n", "appears twice"),
])
def test_garbled_line(tmp_path, line, message):
    path = write(tmp_path / "bands.dat", table())
    path.write_text(path.read_text() + line)
    rejected(path, message)


def test_missing_code(tmp_path):
    rejected(write(tmp_path / "bands.dat", [row for row in table() if row[0] != 7]), "code 7 has no run")


def test_missing_control_voltage(tmp_path):
    rows = [row for row in table() if not (row[0] == 3 and row[1] == 0.90)]
    rejected(write(tmp_path / "bands.dat", rows), "code 3 has no run at vctrl [0.9]")


def test_falling_band(tmp_path):
    rows = [(code, 1.80 - v if code == 5 else v, hz, amp) for code, v, hz, amp in table()]
    rejected(write(tmp_path / "bands.dat", rows), "band 5: frequency does not rise")


def test_usage():
    result = subprocess.run([sys.executable, "-m", "meas.bands"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_all_sustained_counts_no_stopped_point(tmp_path):
    assert figures(write(tmp_path / "bands.dat", table()))["stopped_points"] == 0


def test_stopped_points_leave_no_band_figures(tmp_path):
    # Two runs of the lowest codes lost their swing; one of them had no zero crossings left.
    rows = [(code, v, 0.0 if (code, v) == (0, 0.35) else hz, amp) for code, v, hz, amp in table()]
    result = run(write(tmp_path / "bands.dat", rows, stopped={(0, 0.35), (1, 1.45)}))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "stopped_points = 2"
    assert [line for line in lines if " = " in line] == ["stopped_points = 2"]
    assert "code 0 at 0.35 V, code 1 at 1.45 V" in lines[-1]


def test_band_flat_at_its_top_is_not_falling(tmp_path):
    # Slow-cold bands stop tuning above about 1 V, and two runs can print the same frequency.
    rows = [(code, v, (hz if v < 1.4 else [r for r in table() if r[0] == code and r[1] == 1.175][0][2]), amp)
            for code, v, hz, amp in table()]
    values = figures(write(tmp_path / "bands.dat", rows))
    assert values["stopped_points"] == 0
    assert values["band0_fine_mhz"] == pytest.approx(0.825 * 120.0, abs=1e-3)


def flat_top(drop_hz):
    """Band 4 reading its 1.175 V frequency less drop_hz at 1.45 V."""
    top = [hz for code, v, hz, _ in table() if (code, v) == (4, 1.175)][0] - drop_hz
    return [(code, v, top if (code, v) == (4, 1.45) else hz, amp) for code, v, hz, amp in table()]


def test_band_falling_by_less_than_10_ppm_is_flat(tmp_path):
    assert figures(write(tmp_path / "bands.dat", flat_top(20e3)))["stopped_points"] == 0


def test_band_falling_by_more_than_10_ppm_is_rejected(tmp_path):
    rejected(write(tmp_path / "bands.dat", flat_top(50e3)), "band 4: frequency does not rise")
