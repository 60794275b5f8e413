"""Logic bench: leanlock_ctrl in a loop around the typical plant, on Icarus through cocotb."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from model.acquisition import SINGLE_THREAD, TOPLEVEL, build, quietly  # noqa: E402

CASES = [
    "every_start_code_reaches_true_lock",
    "parked_at_3p15_ghz_never_reports_lock",
    "warm_start_at_3p15_ghz_reaches_true_lock",
    "falling_edge_polarity_reaches_true_lock",
    "parked_at_3p175_ghz_never_reports_lock",
    "loop_that_can_never_lock_ends_in_cal_fail",
    "highest_lock_threshold_reaches_true_lock",
    "skew_and_tap_error_at_their_limits",
    "every_tap_reads_its_own_code",
    "read_from_a_ring_left_mid_count",
    "frequency_step_after_lock_relocks_without_preset",
    "dll_slower_than_the_wait",
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path, help="simulator output; printed here when not given")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    def simulate():
        runner = build(work)
        return runner.test(hdl_toplevel=TOPLEVEL, test_module="logic_cases", build_dir=work / "sim",
                           test_dir=work, extra_env=SINGLE_THREAD)

    # The cocotb log can hold lines of its own in the figure format, so it goes to a file.
    try:
        xml = quietly(args.log, simulate) if args.log else simulate()
    except Exception as error:
        print(f"logic bench: the simulation failed: {error}", file=sys.stderr)
        return 1

    # every case must have run once; a crash or a missing case voids the bench
    verdicts = {}
    for case in ElementTree.parse(xml).iter("testcase"):
        verdicts[case.get("name")] = case.find("failure") is None and case.find("error") is None
    missing = [name for name in CASES if name not in verdicts]
    extra = [name for name in verdicts if name not in CASES]
    if missing or extra:
        print(f"logic bench: cases missing {missing}, unexpected {extra}", file=sys.stderr)
        return 1

    for name in CASES:
        print(f"{'pass' if verdicts[name] else 'MISS'}  {name}")
    if args.log:
        print(f"case log: {args.log}")
    print(f"failures = {sum(not verdicts[name] for name in CASES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
