import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import raw

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASE = Path(__file__).parent / "cases" / "quadrature_stop.sp"


def decks():
    made = bench.Decks.__new__(bench.Decks)
    made.vdd = 1.8
    return made


def run_case(folder, lines):
    deck = folder / "case.sp"
    deck.write_text(CASE.read_text().replace("STOP_LINES", "\n".join(lines)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "rror" not in run.stdout + run.stderr
    return raw.read(folder / "quadrature_stop.raw")


def test_quadrature_pause_sets_no_time_breakpoint():
    lines = decks().quadrature_stop()
    pause = lines[0]
    assert pause.startswith("stop when ") and "time" not in pause
    assert "v(trk_n) > 0.9" in pause and "v(xaux.sampler_on) < 0.9" in pause
    assert lines[1] == f"tran {bench.TIMING_STEP:.4g} {bench.QUADRATURE_STOP:.4g} 0 {bench.TIMING_STEP:.4g}"
    assert lines.index("delete all") < lines.index("stop when time > $&t_held") < lines.index("resume")


def test_quadrature_run_keeps_every_step_and_ends_after_the_held_reads(tmp_path):
    (tmp_path / "whole").mkdir()
    (tmp_path / "paused").mkdir()
    whole = run_case(tmp_path / "whole", decks().quadrature_stop()[1:2])
    paused = run_case(tmp_path / "paused", decks().quadrature_stop())

    count = len(paused["time"])
    end = paused["time"][-1]
    assert 3.7e-9 + bench.HELD_READ < end < 3.7e-9 + bench.HELD_READ + bench.HELD_MARGIN + 0.1e-9
    assert whole["time"][-1] == pytest.approx(bench.QUADRATURE_STOP)

    # identical points up to the last two, which the final breakpoint may move
    kept = count - 2
    assert np.array_equal(whole["time"][:kept], paused["time"][:kept])
    assert np.array_equal(whole["v(out)"][:kept], paused["v(out)"][:kept])


def test_quadrature_run_without_holds_goes_to_its_stop(tmp_path):
    lines = decks().quadrature_stop()
    lines[0] = lines[0].replace("v(xaux.sampler_on) < 0.9", "v(xaux.sampler_on) < -1")
    data = run_case(tmp_path, lines)
    assert data["time"][-1] == pytest.approx(bench.QUADRATURE_STOP)
