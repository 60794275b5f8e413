import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """* test netlist
.subckt lpf vctrl vc1 gear
+ vdd vss
r1 vctrl vc1 1k
.ends lpf
.subckt coil p n vss
l1 p mid 2n
r1 mid n 4
.ends coil
"""


def test_ports_and_instance_by_name():
    assert bench.subckt_ports(NETLIST, "lpf") == ["vctrl", "vc1", "gear", "vdd", "vss"]
    line = bench.instance(NETLIST, "lpf", "lpf", {"vss": "0", "vdd": "vdd", "gear": "g", "vc1": "a",
                                                  "vctrl": "b"})
    assert line == "xlpf b a g vdd 0 lpf"
    with pytest.raises(bench.BenchError):
        bench.instance(NETLIST, "lpf", "lpf", {"vctrl": "b"})
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(NETLIST, "vco")


def test_numbers_and_coil():
    assert bench.spice_number("2n") == pytest.approx(2e-9)
    assert bench.spice_number("4") == 4.0
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("2nH")
    assert bench.coil_values(NETLIST) == (pytest.approx(2e-9), pytest.approx(4.0))


def test_static_figures_and_garbled(tmp_path):
    (tmp_path / "window.dat").write_text("window 0.16\n")
    (tmp_path / "static.dat").write_text("preset 0.35\nidle 1e-12\nswept 1.5e-05\n")
    held = np.linspace(-0.02, 0.02, 9)
    np.savetxt(tmp_path / "gm_normal.dat", np.column_stack([held, -25e-6 * held]))
    np.savetxt(tmp_path / "gm_gear.dat", np.column_stack([held, -100e-6 * held]))
    points = round(2 * bench.PUMP_HELD_V / bench.PUMP_HELD_STEP) + 1
    wide = np.linspace(-bench.PUMP_HELD_V, bench.PUMP_HELD_V, points)
    np.savetxt(tmp_path / "pump_normal.dat", np.column_stack([wide, -3e-6 * np.tanh(wide / 0.12)]))
    np.savetxt(tmp_path / "pump_gear.dat", np.column_stack([wide, -12e-6 * np.tanh(wide / 0.12)]))
    figures = bench.static_figures(tmp_path)
    assert figures["gm_s"] == pytest.approx(-25e-6)
    assert figures["gear_ratio"] == pytest.approx(4.0)
    assert figures["sweep_a"] == pytest.approx(15e-6, rel=1e-3)
    volts, amps = figures["pump_curve"][1]
    assert volts[0] == -bench.PUMP_HELD_V and amps[-1] == pytest.approx(-12e-6, rel=1e-3)
    assert figures["pump_curve"][0][1][0] == pytest.approx(3e-6, rel=1e-3)
    np.savetxt(tmp_path / "pump_gear.dat", np.column_stack([wide, -12e-6 * np.tanh(wide / 0.12)])[:points - 1])
    with pytest.raises(bench.BenchError):
        bench.static_figures(tmp_path)
    (tmp_path / "pump_gear.dat").unlink()
    with pytest.raises(bench.ParameterError):
        bench.static_figures(tmp_path)
    (tmp_path / "static.dat").write_text("preset 0.35\nidle 1e-12\n")
    with pytest.raises(bench.BenchError):
        bench.static_figures(tmp_path)
    (tmp_path / "window.dat").write_text("window 0.16 V\n")
    with pytest.raises(bench.BenchError):
        bench.static_figures(tmp_path)
    (tmp_path / "window.dat").unlink()
    with pytest.raises(bench.BenchError):
        bench.static_figures(tmp_path)


def test_fine_points_only_where_target_is_reached():
    rows = np.array([[code, v, 3.0e9 + 25e6 * code + 100e6 * v, 0.3, 1.0]
                     for code in range(16) for v in bench.COARSE_VCTRL])
    points = bench.fine_points(rows)
    codes = sorted({code for code, _ in points})
    assert codes == [k for k in range(16) if 3.0e9 + 25e6 * k + 35e6 <= 3.2e9 <= 3.0e9 + 25e6 * k + 145e6]
    centre = (3.2e9 - 3.0e9 - 25e6 * 6) / 100e6
    assert sorted(v for code, v in points if code == 6) == pytest.approx(
        [centre - bench.FINE_SPAN, centre, centre + bench.FINE_SPAN], abs=1e-4)


def test_trip_search_reads_the_fine_grid_around_the_coarse_crossing():
    lines = bench.trip_search("vin", 0.36, 1.44, 0.0005, "v(out)=0.9")
    assert lines[0] == "dc vin 0.36 1.44 0.01"
    assert lines.index("dc vin $&fine_low $&fine_high 0.0005") > lines.index("meas dc coarse when v(out)=0.9 fall=1")
    assert lines[-1] == "meas dc trip when v(out)=0.9 fall=1"
    formula = next(line for line in lines if line.startswith("let fine_low = ")).split("=", 1)[1]
    for coarse in (0.3612, 0.8617, 0.87, 1.4371):
        low = max(eval(formula.replace("floor", "math.floor"), {"math": math, "coarse": coarse}), 0.36)
        assert low < coarse - 0.005 or low == 0.36
        assert coarse + 0.01 < low + 0.03
        assert round((low - 0.36) / 0.0005, 6) == round((low - 0.36) / 0.0005)


def synthetic_sampler(held_peak=0.23, amplitude=0.31, gm=-25e-6, cycles=32, step=5e-12):
    time = np.arange(0, cycles * 10e-9, step)
    freq = 3.2125e9
    samples = 2.3e-9 + 10e-9 * np.arange(cycles)
    ramp = lambda t0, width: np.clip((time - t0) / width, 0, 1)  # noqa: E731
    trk_n = np.zeros_like(time)
    pump = np.zeros_like(time)
    ref = np.zeros_like(time)
    held = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, t in enumerate(samples):
        trk_n += 1.8 * (ramp(t - 25e-12, 50e-12) - ramp(t + 7e-9, 50e-12))
        pump += 1.8 * (ramp(t + 1.8e-9 - 15e-12, 30e-12) - ramp(t + 3.05e-9 - 15e-12, 30e-12))
        ref += 1.8 * (ramp(t - 0.45e-9, 0.3e-9) - ramp(t + 4.5e-9, 0.3e-9))
        value = held_peak * math.sin(2 * math.pi * freq * t + 0.3)
        inside = (time >= t) & (time < t + 10e-9)
        held[inside] = value
        current[inside & (time >= t + 1.8e-9) & (time < t + 3.05e-9)] = gm * value
    buffer = amplitude * np.sin(2 * math.pi * freq * time + 0.3)
    return {"time": time, "v(trk_n)": trk_n, "v(pump_en)": pump, "v(ref)": ref, "v(dll_ref)": ref,
            "v(hold_p)": 0.9 + held / 2, "v(hold_n)": 0.9 - held / 2, "v(vbuf_p)": 0.9 + buffer / 2,
            "v(vbuf_n)": 0.9 - buffer / 2, "i(vpump)": current}


def test_sampler_figures_known_waveforms():
    figures = bench.sampler_figures(synthetic_sampler(), 1.8)
    assert figures["held_amplitude_v"] == pytest.approx(0.23, rel=1e-3)
    assert figures["track_gain"] == pytest.approx(0.23 / 0.31, rel=2e-3)
    assert figures["pulse_s"] == pytest.approx(1.25e-9, abs=5e-12)
    assert figures["loop_delay_s"] == pytest.approx(2.425e-9, abs=5e-12)
    assert figures["frequency_hz"] == pytest.approx(3.2125e9, rel=1e-5)
    assert 0.15 < abs(figures["largest_held_v"]) <= 0.23
    assert figures["largest_pump_a"] == pytest.approx(-25e-6 * figures["largest_held_v"], rel=0.01)
    assert figures["ref_slew_v_per_s"] == pytest.approx(1.8 / 0.3e-9, rel=0.01)


def test_sampler_figures_missing_pump_fails():
    data = synthetic_sampler()
    data["v(pump_en)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.BenchError):
        bench.sampler_figures(data, 1.8)


def walk_runs(lines, line_of):
    """Controls the DLL line walk runs, for a line delay against control (None: no tap-16 edge)."""
    runs, long, branches = [], False, []
    for text in lines:
        active = all(taken for _, taken in branches)
        if text in ("if long", "if long eq 0"):
            branches.append((active, active and long == (text == "if long")))
        elif text == "else":
            outer, taken = branches.pop()
            branches.append((outer, outer and not taken))
        elif text == "end":
            branches.pop()
        elif active and text.startswith("alter vhold dc = "):
            runs.append(float(text.split("=")[1]))
            line = line_of(runs[-1])
            long = line is None or line >= bench.REF_PERIOD
        else:
            assert not text.startswith("if ")
    return runs


def test_line_walk_runs_only_the_controls_around_one_period():
    decks = bench.Decks.__new__(bench.Decks)
    decks.vdd = 1.8
    controls = list(np.linspace(0.5, 1.3, 5))
    lines = decks.line_walk(controls, 2, 0, 17e-9)
    assert lines[0] == "alter vhold dc = 0.90000"
    assert walk_runs(lines, lambda c: 7.5e-9 + 6e-9 * (c - 0.5)) == pytest.approx([0.9, 1.1])
    assert walk_runs(lines, lambda c: 8e-9 + 6e-9 * (c - 0.5)) == pytest.approx([0.9, 0.7])
    assert walk_runs(lines, lambda c: 10.5e-9 + 6e-9 * (c - 0.5)) == pytest.approx([0.9, 0.7, 0.5])
    assert walk_runs(lines, lambda c: 5e-9 + 1e-9 * (c - 0.5)) == pytest.approx([0.9, 1.1, 1.3])
    assert walk_runs(lines, lambda c: None if c > 1.0 else 4e-9 + 8e-9 * (c - 0.5)) == pytest.approx([0.9, 1.1])
    assert sum(line.startswith("tran ") for line in lines) == 5
    assert any("v(xdll.tap16)=0.9 rise=1" in line for line in lines)


def write_line_rows(work, rows):
    (work / "dll_line.dat").write_text("".join(f"{c:.5f} {first:.6g} {last:.6g}\n" for c, first, last in rows))


def test_line_rows_and_garbled(tmp_path):
    write_line_rows(tmp_path, [(0.8, 2.7e-9, 11.87e-9), (1.1, 2.85e-9, -1)])
    rows = bench.line_rows(tmp_path)
    assert rows[0] == (0.8, pytest.approx(9.17e-9))
    assert rows[1] == (1.1, math.inf)
    write_line_rows(tmp_path, [(0.8, -1, 11.87e-9)])
    with pytest.raises(bench.BenchError, match="no tap0 edge"):
        bench.line_rows(tmp_path)
    (tmp_path / "dll_line.dat").write_text("0.8 2.7e-09\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.line_rows(tmp_path)
    (tmp_path / "dll_line.dat").unlink()
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.line_rows(tmp_path)


def test_dll_control_from_the_coarse_walk_and_the_fine_pair(tmp_path, monkeypatch):
    # line delay 9.2 ns at 0.8 V rising 8 ns/V, and 17 ps longer with a pulse in flight
    def line(control, in_flight):
        return 9.2e-9 + 8e-9 * (control - 0.8) + (17e-12 if in_flight else 0.0)

    def run(decks, work, name, text, may_fail=()):
        controls = [float(row.split("=")[1]) for row in text.splitlines() if row.startswith("alter vhold dc = ")]
        in_flight = name == "line_fine"
        write_line_rows(work, [(c, 3e-9, 3e-9 + line(c, in_flight)) for c in controls])

    monkeypatch.setattr(bench, "run_ngspice", run)
    decks = bench.Decks.__new__(bench.Decks)
    decks.vdd, decks.header, decks.netlist_path = 1.8, "header.spice", "cells.spice"
    decks.netlist = ".subckt dll dll_ref dll_start " + " ".join(f"tap{k}" for k in range(16)) + " ibias vdd vss\n.ends\n"
    control, coarse, fine = bench.dll_control(decks, tmp_path)
    assert control == pytest.approx(0.8 + (0.8e-9 - 17e-12) / 8e-9, abs=1e-5)
    assert [c for c, _ in fine] == pytest.approx([0.9 - 0.01, 0.9 + 0.01], abs=1e-5)

    monkeypatch.setattr(bench, "run_ngspice", lambda decks, work, name, text, may_fail=(): write_line_rows(
        work, [(0.8, 3e-9, 12e-9)]))
    with pytest.raises(bench.BenchError, match="spans no reference period"):
        bench.dll_control(decks, tmp_path)


def write_raw(path, data):
    names = ["time"] + [name for name in data if name != "time"]
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data['time'])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([np.asarray(data[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_skew_run_figures_and_bad_input(tmp_path):
    from tests.test_meas_skew import skew_run

    shift = -0.3
    write_raw(tmp_path / "skew_in_phase.raw", skew_run(shift, pins={9: -8e-12}))
    write_raw(tmp_path / "skew_quadrature.raw", skew_run(math.pi / 2, stop=4.7e-9))
    (tmp_path / "drive_phase.dat").write_text(f"{math.degrees(shift)}\n")
    figures = bench.timing_figures(tmp_path, 1.8)
    assert figures["sampling_skew_s"] == pytest.approx(-20e-12, abs=0.2e-12)
    assert figures["worst_tap"] == 9 and figures["worst_tap_error_s"] == pytest.approx(-8e-12, abs=0.3e-12)

    # no tap edges in the in-phase run
    flat = skew_run(shift)
    for tap in range(1, 16):
        flat[f"v(tap{tap})"] = np.zeros_like(flat["time"])
    write_raw(tmp_path / "skew_in_phase.raw", flat)
    with pytest.raises(bench.BenchError, match="skew run gave no figure"):
        bench.timing_figures(tmp_path, 1.8)

    # a raw file cut short
    whole = (tmp_path / "skew_quadrature.raw").read_bytes()
    (tmp_path / "skew_quadrature.raw").write_bytes(whole[:-800])
    with pytest.raises(bench.BenchError, match="skew run gave no figure"):
        bench.timing_figures(tmp_path, 1.8)

    (tmp_path / "drive_phase.dat").unlink()
    with pytest.raises(bench.BenchError, match="no drive phase"):
        bench.timing_figures(tmp_path, 1.8)


def test_tuning_runs_stop_after_the_last_crossing_within_a_band():
    decks = bench.Decks.__new__(bench.Decks)
    decks.vdd = 1.8
    decks.header, decks.netlist_path = "header.spice", "cells.spice"
    decks.netlist = NETLIST.replace(".subckt coil", ".subckt bias vdd vss en ib_sspd ib_vco ib_dll ib_aux ib_div "
                                    "vpreset\n.ends bias\n.subckt vco vctrl band3 band2 band1 band0 coil_p coil_n "
                                    "vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd vss\n.ends vco\n.subckt coil")
    lines = decks.tuning([(4, 0.35), (3, 0.55), (3, 0.35)], "tuning").splitlines()
    order = [line.split("= ")[1] for line in lines if line.startswith("alter vctrl dc")]
    assert order == ["0.35000", "0.55000", "0.35000"]
    resets = [k for k, line in enumerate(lines) if line == f"set point_stop = {bench.TUNING_STOP:.4g}"]
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(resets) == 2 and resets[0] < runs[0] < runs[1] < resets[1] < runs[2]
    assert all("$point_stop" in lines[k] for k in runs)
    assert lines.index("let bound = 1.01 * t_last + 100p") > lines.index("meas tran t_last when vbuf=0 rise=45")


def test_chain_returns_its_result_and_raises_its_error():
    assert bench.Chain(lambda: 42).result() == 42

    def fails():
        raise bench.BenchError("line run stopped")

    with pytest.raises(bench.BenchError, match="line run stopped"):
        bench.Chain(fails).result()


def test_wait_child_gives_exit_code_and_cpu():
    burn = "import sys\nx = 0\nfor i in range(3000000):\n    x += i\nsys.exit(3)"
    process = subprocess.Popen([sys.executable, "-c", burn])
    code, used = bench.wait_child(process, 60)
    assert code == 3
    assert 0.01 < used < 30


def test_wait_child_kills_past_its_limit():
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    with pytest.raises(subprocess.TimeoutExpired):
        bench.wait_child(process, 0.5)
    assert process.poll() is not None
