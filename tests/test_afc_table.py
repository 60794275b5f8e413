import random
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from model import afc_table
from model.afc_table import HIGH, LOW, ZERO, Spread, TableError

ROOT = Path(__file__).resolve().parent.parent
SHIPPED_PACKAGE = ROOT / "rtl" / "afc_table_pkg.sv"

# Kurth et al., Table I: auxiliary samplers for ratio N and range, one fewer than the phases
SAMPLERS_TABLE_ONE = {
    (8, "0.05"): 3, (8, "0.1"): 3, (8, "0.25"): 7, (8, "0.5"): 15,
    (64, "0.05"): 15, (64, "0.1"): 15, (64, "0.25"): 63, (64, "0.5"): 127,
    (1000, "0.05"): 124, (1000, "0.1"): 124, (1000, "0.25"): 999, (1000, "0.5"): 1999,
}


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.afc_table", *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def tables():
    tables, messages = afc_table.build_tables(32, Spread(skew=26e-12))
    assert messages == []
    return tables


# Sampler-count criterion

@pytest.mark.parametrize("ratio, relative_range", sorted(SAMPLERS_TABLE_ONE))
def test_criterion_reproduces_table_one(ratio, relative_range):
    count = afc_table.phases_needed(ratio, relative_range, available=None)
    assert count - 1 == SAMPLERS_TABLE_ONE[(ratio, relative_range)]


@pytest.mark.parametrize("relative_range, phases", [("0.03", 4), ("0.05", 8), ("0.1", 16)])
def test_criterion_at_ratio_32(relative_range, phases):
    assert afc_table.phases_needed(32, relative_range) == phases


def test_range_beyond_sixteen_phases_fails():
    with pytest.raises(TableError, match="no count of the 16 phases"):
        afc_table.phases_needed(32, "0.25")


def test_cli_prints_phases_needed():
    result = run_cli("--ratio", "32", "--range", "0.05", "--skew-ps", "26")
    assert result.returncode == 0, result.stderr
    assert "phases_needed = 8" in result.stdout
    assert "ambiguous = 0" in result.stdout


# Decoding

def test_nominal_pattern_at_3p1_ghz():
    # -0.3 V x sin(pi k / 8) against +-150 mV
    assert afc_table.pattern_of(32, -1, 0) == "00LLLLL000HHHHH0"


@pytest.mark.parametrize("harmonic", [-4, -3, -2, -1, 0, 1, 2, 3, 4])
@pytest.mark.parametrize("polarity", [0, 1])
def test_nominal_patterns_decode(tables, polarity, harmonic):
    pattern = afc_table.pattern_of(32, harmonic, polarity)
    assert afc_table.decode(pattern, tables[polarity]) == harmonic


def test_polarity_swaps_the_sign(tables):
    below = "00LLLLL000HHHHH0"
    above = "00HHHHH000LLLLL0"
    assert afc_table.decode(below, tables[0]) == -1
    assert afc_table.decode(above, tables[0]) == 1
    assert afc_table.decode(below, tables[1]) == 1
    assert afc_table.decode(above, tables[1]) == -1


def test_one_sided_patterns_read_as_true_lock(tables):
    assert afc_table.decode("HHHHHHH000HHHHHH", tables[0]) == 0
    assert afc_table.decode("0000000000000000", tables[1]) == 0
    assert afc_table.decode("LL00LL00LL00LL00", tables[0]) == 0


def test_pattern_outside_the_spread_is_not_decoded(tables):
    assert afc_table.decode("HL00000000000000", tables[0]) is None


def test_random_draws_inside_the_spread_decode(tables):
    generator = random.Random(7)
    for polarity in (0, 1):
        for harmonic in range(-4, 5):
            for _ in range(200):
                pattern = afc_table.pattern_of(
                    32, harmonic, polarity,
                    amplitude=generator.uniform(0.255, 0.345),
                    skew=generator.uniform(-26e-12, 26e-12),
                    tap_errors=[generator.uniform(-12e-12, 12e-12) for _ in range(16)],
                    upper=generator.uniform(0.135, 0.165),
                    lower=-generator.uniform(0.135, 0.165))
                assert afc_table.decode(pattern, tables[polarity]) == harmonic, pattern


def test_garbled_pattern_fails(tables):
    with pytest.raises(TableError, match="16 codes"):
        afc_table.decode("00LLLLL000HHHHX0", tables[0])
    with pytest.raises(TableError, match="16 codes"):
        afc_table.decode("00LL", tables[0])


# Ambiguity

def test_injected_row_is_ambiguous(tables):
    harmonic, masks = next(row for row in tables[0] if row[0] == 1)
    assert afc_table.find_ambiguities([], tables[0]) == []
    faults = afc_table.find_ambiguities([], tables[0] + [(-1, masks)])
    assert any({first, second} == {1, -1} for first, second, _ in faults)


def test_true_lock_row_with_both_signs_is_ambiguous():
    row = (HIGH | ZERO,) + (ZERO,) * 14 + (LOW | ZERO,)
    assert afc_table.find_ambiguities([row], []) == [(0, None, row)]


def test_false_lock_row_that_may_lack_a_high_code_is_ambiguous():
    row = (HIGH | ZERO,) * 8 + (LOW,) * 8
    assert afc_table.find_ambiguities([], [(2, row)]) == [(2, 0, row)]


def test_full_skew_budget_leaves_3p6_ghz_undecidable():
    _, messages = afc_table.build_tables(32, Spread(skew=30e-12))
    assert messages
    assert all("i = +4" in message for message in messages)


def test_cli_fails_on_ambiguity(tmp_path):
    out = tmp_path / "table.sv"
    result = run_cli("--ratio", "32", "--range", "0.05", "--skew-ps", "30", "--out", str(out))
    assert result.returncode == 1
    assert "ambiguous" in result.stderr
    assert not out.exists()


# Command line and package

@pytest.mark.parametrize("args, message", [
    (["--ratio", "32", "--range", "abc"], "not a number"),
    (["--ratio", "32", "--range", "1.5"], "between 0 and 1"),
    (["--ratio", "x32", "--range", "0.05"], "not an integer"),
    (["--range", "0.05"], "--ratio"),
    (["--ratio", "32", "--range", "0.05", "--skew-ps", "-3"], "between 0 and 1000 ps"),
    (["--ratio", "32", "--range", "0.05", "--harmonics", "8"], "must stay below 8"),
    (["--ratio", "32", "--range", "0.05", "--amplitude-mv", "abc", "300"], "not a number"),
    (["--ratio", "32", "--range", "0.05", "--amplitude-mv", "300"], "expected 2 arguments"),
    (["--ratio", "32", "--range", "0.05", "--amplitude-mv", "345", "255"], "lower amplitude first"),
    (["--ratio", "32", "--range", "0.05", "--amplitude-mv", "0", "300"], "between 0 and 1000 mV"),
])
def test_cli_rejects_garbled_arguments(args, message):
    result = run_cli(*args)
    assert result.returncode == 2
    assert message in result.stderr


def test_amplitude_option_reaches_the_spread(tmp_path, monkeypatch):
    seen = []
    original = afc_table.build_tables

    def spy(ratio, spread):
        seen.append(spread)
        return original(ratio, spread)

    monkeypatch.setattr(afc_table, "build_tables", spy)
    assert afc_table.main(["--ratio", "32", "--range", "0.05", "--skew-ps", "26",
                           "--amplitude-mv", "260", "340"]) == 0
    assert (seen[0].amplitude_min, seen[0].amplitude_max) == pytest.approx((0.260, 0.340))


def test_row_word_layout():
    masks = (HIGH,) + (ZERO,) * 14 + (LOW,)
    word = afc_table.row_word(-1, masks)
    assert word & 0b111 == HIGH
    assert (word >> 45) & 0b111 == LOW
    assert word >> 48 == 0b1111


def test_shipped_package_is_current(tmp_path):
    first_line = SHIPPED_PACKAGE.read_text().splitlines()[0]
    command = shlex.split(first_line.split("`")[1])
    assert command[:3] == ["python3", "-m", "model.afc_table"]
    args = command[3:]
    out = args.index("--out")
    args[out + 1] = str(tmp_path / "afc_table_pkg.sv")
    assert afc_table.main(args) == 0
    regenerated = (tmp_path / "afc_table_pkg.sv").read_text().splitlines()[1:]
    assert regenerated == SHIPPED_PACKAGE.read_text().splitlines()[1:]
