import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "rtl" / "decode"


def test_decoder_matches_the_python_table():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "afc_table_pkg.sv", HERE / "afc_decode_probe.sv"],
                 hdl_toplevel="afc_decode_probe", build_args=["-g2012"], build_dir=BUILD,
                 timescale=("1ns", "1ps"), always=True)
    results = runner.test(hdl_toplevel="afc_decode_probe", test_module="afc_decode_cases",
                          build_dir=BUILD, test_dir=BUILD)
    assert get_results(results) == (1, 0)
