import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "rtl" / "cocotb"
SOURCES = [ROOT / "rtl" / "afc_table_pkg.sv", ROOT / "rtl" / "leanlock_ctrl.sv"]
CASES = [
    "reset_leaves_no_unknown_output",
    "true_lock_ends_calibration",
    "true_lock_with_late_tap0_ends_calibration",
    "sweep_stops_after_six_equal_codes",
    "slow_sweep_holds_until_the_beat_is_fast",
    "failed_pull_in_moves_the_code_up_with_a_preset",
    "gear_drops_a_fixed_time_after_lock",
    "relock_holds_the_gear_again",
    "lock_needs_exactly_threshold_zero_codes",
    "false_lock_at_3p1_ghz_moves_the_code",
    "falling_edge_polarity_reads_3p3_ghz_pattern_as_below",
    "warm_start_skips_preset_and_sweep",
    "highest_lock_threshold_still_calibrates",
    "bank_override_holds_the_code",
    "loss_of_lock_relocks_without_preset",
    "short_loss_is_ignored",
    "periodic_recheck_keeps_true_lock",
    "failed_recheck_moves_the_code",
    "eight_attempts_end_in_cal_fail",
    "second_hit_on_the_top_code_ends_in_cal_fail",
    "loop_that_never_locks_ends_in_cal_fail",
    "half_harmonic_does_not_stop_the_sweep",
    "half_harmonic_after_warm_start_never_reports_lock",
]


@pytest.fixture(scope="module")
def runner():
    from cocotb_tools.runner import get_runner

    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="leanlock_ctrl", build_args=["-g2012"],
                 build_dir=BUILD, timescale=("1ns", "1ps"), always=True)
    return runner


@pytest.mark.parametrize("case", CASES)
def test_leanlock_ctrl(runner, case):
    from cocotb_tools.check_results import get_results

    results = runner.test(hdl_toplevel="leanlock_ctrl", test_module="leanlock_ctrl_cases",
                          testcase=case, build_dir=BUILD, test_dir=BUILD)
    assert get_results(results) == (1, 0), f"{case} did not run exactly once"
