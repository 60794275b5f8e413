import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

END = 200e-9


def prerun():
    time = np.linspace(END, END + loop.LINE_REF_EDGE, 101)
    return {"end": END, "time": time,
            "nodes": {"xdll.vctl": 0.89 + 1e6 * (time - END), "tap0": np.zeros_like(time)}}


def test_settled_state_is_taken_ref_delay_before_the_next_edge():
    state = prerun()
    # the pre-run's next reference edge lies at END + LINE_REF_EDGE
    early = loop.dll_settled_state(state, 0.5e-9)
    late = loop.dll_settled_state(state, 0.8e-9)
    assert early["xtop.xdll.vctl"] == pytest.approx(0.89 + 1e6 * (loop.LINE_REF_EDGE - 0.5e-9), abs=1e-9)
    assert late["xtop.xdll.vctl"] == pytest.approx(0.89 + 1e6 * (loop.LINE_REF_EDGE - 0.8e-9), abs=1e-9)
    assert early["xtop.xdll.vctl"] > late["xtop.xdll.vctl"]
    assert set(early) == {"xtop.xdll.vctl", "xtop.tap0"}


def test_settled_state_outside_the_stored_end_fails():
    with pytest.raises(loop.BenchError):
        loop.dll_settled_state(prerun(), loop.LINE_REF_EDGE + 0.1e-9)
    with pytest.raises(loop.BenchError):
        loop.dll_settled_state(prerun(), -0.1e-9)


def test_line_state_holds_one_pulse_in_flight():
    state = loop.dll_line_state(1.8, "xdll")
    high = [stage for stage in range(18) if state[f"xdll.d{stage}"] == 1.8]
    assert high == list(range(loop.LINE_FALLING_STAGE + 1, loop.LINE_RISING_STAGE + 1))
    assert all(state[f"xdll.xs{stage}.mid"] == 1.8 - state[f"xdll.d{stage}"] for stage in range(1, 18))
    assert state["xdll.armed"] == 1.8 and state["xdll.fast"] == 0.0 and state["xdll.slow"] == 0.0
