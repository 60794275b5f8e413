import numpy as np
import pytest

from meas import raw

LAYOUTS = ["binary", "ascii"]

# rc_step.sp: a 1 V step at 1 ns (1 ps edge) into 1 kohm and 1 pF
STEP_TIME = 1.0005e-9
TAU = 1e-9


@pytest.mark.parametrize("layout", LAYOUTS)
def test_rc_step_follows_exponential(rc_step, layout):
    vectors = raw.read(rc_step[layout])
    assert sorted(vectors) == ["i(v1)", "time", "v(in)", "v(out)"]

    time = vectors["time"]
    after = time > 1.1e-9
    expected = 1 - np.exp(-(time[after] - STEP_TIME) / TAU)
    assert np.max(np.abs(vectors["v(out)"][after] - expected)) < 1e-3
    assert np.all(vectors["v(out)"][time < 1e-9] == 0)
    assert np.interp(2e-9, time, vectors["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)


@pytest.mark.parametrize("layout", LAYOUTS)
def test_source_current_flows_into_positive_terminal(rc_step, layout):
    vectors = raw.read(rc_step[layout])
    expected = -(vectors["v(in)"] - vectors["v(out)"]) / 1e3
    assert np.max(np.abs(vectors["i(v1)"] - expected)) < 1e-9
    assert vectors["i(v1)"][-1] < 0


def test_binary_and_ascii_agree(rc_step):
    binary = raw.read(rc_step["binary"])
    ascii_ = raw.read(rc_step["ascii"])
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


def test_plot_chosen_by_name(rc_step, tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(rc_step["binary"].read_bytes() + rc_step["ascii"].read_bytes())
    assert len(raw.read_plots(path)) == 2
    assert len(raw.read(path, plotname="transient")["time"]) == 63
    with pytest.raises(raw.RawFileError, match="no plot named"):
        raw.read(path, plotname="ac")


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawFileError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("layout", LAYOUTS)
def test_truncated_file(rc_step, tmp_path, layout):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_step[layout].read_bytes()[:-100])
    with pytest.raises(raw.RawFileError, match="truncated|fields"):
        raw.read(cut)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 63", b"No. Points: sixty", "garbled 'no. points'"),
    (b"Flags: real", b"Flags: odd", "Flags"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(in)\tvoltage", "appears twice"),
    (b"No. Variables: 4", b"No. Variables: 5", "variable"),
    (b"Plotname: Transient Analysis", b"Transient Analysis", "garbled header line"),
])
def test_garbled_header(rc_step, tmp_path, old, new, message):
    bad = tmp_path / "bad.raw"
    content = rc_step["binary"].read_bytes()
    assert old in content
    bad.write_bytes(content.replace(old, new, 1))
    with pytest.raises(raw.RawFileError, match=message):
        raw.read(bad)


def test_garbled_ascii_value(rc_step, tmp_path):
    bad = tmp_path / "bad.raw"
    lines = rc_step["ascii"].read_text().splitlines(keepends=True)
    lines[-3] = "\t1.0e-0x\n"
    bad.write_text("".join(lines))
    with pytest.raises(raw.RawFileError, match="not a number"):
        raw.read(bad)


def test_trailing_garbage(rc_step, tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(rc_step["binary"].read_bytes() + b"\x00\x01garbage\n")
    with pytest.raises(raw.RawFileError, match="garbled header line"):
        raw.read(bad)


def test_complex_plot_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(
        "Title: ac\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n"
        " 0\t1e3,0\n\t1,0\n\n 1\t1e6,0\n\t0.5,-0.5\n\n"
    )
    plot = raw.read_plots(path)[0]
    assert plot["complex"]
    assert plot["vectors"]["v(out)"][1] == 0.5 - 0.5j
    with pytest.raises(raw.RawFileError, match="complex"):
        raw.read(path)
