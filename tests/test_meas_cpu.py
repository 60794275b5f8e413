import resource
import subprocess
import sys
from pathlib import Path

import pytest

from meas.cpu import MARK, CpuError, last_seconds, ngspice_seconds, parse_stat

ROOT = Path(__file__).resolve().parent.parent


def stat(pid, name, parent, user, system):
    return f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 900 0 0 0 {user} {system} 0 0 20 0 1 0 100 1000 50"


def test_stat_fields():
    assert parse_stat(stat(4242, "ngspice", 4100, 1234, 766), ticks=100) == ("ngspice", 4100, 20.0)
    name, parent, seconds = parse_stat(stat(7, "odd (name) x", 3, 50, 0), ticks=100)
    assert (name, parent, seconds) == ("odd (name) x", 3, 0.5)


def test_garbled_stat():
    with pytest.raises(CpuError):
        parse_stat("4242 ngspice S 4100", ticks=100)
    with pytest.raises(CpuError):
        parse_stat(stat(4242, "ngspice", 4100, "many", 766), ticks=100)


def test_walk_to_ngspice():
    tree = {30: stat(30, "python3", 20, 5, 1), 20: stat(20, "sh", 10, 0, 0),
            10: stat(10, "ngspice", 2, 300, 100), 2: stat(2, "python3", 1, 9000, 0)}
    assert ngspice_seconds(30, tree.__getitem__, ticks=100) == 4.0

    del tree[10]
    tree[20] = stat(20, "sh", 2, 0, 0)
    with pytest.raises(CpuError):
        ngspice_seconds(30, tree.__getitem__, ticks=100)


def test_last_record_of_a_log():
    log = f"tran done\n{MARK} 3.10\nmore\n Reference value :  1.8e-07{MARK} 12.75\nNote: done\n"
    assert last_seconds(log) == 12.75


@pytest.mark.parametrize("log", ["no record here\n", f"{MARK}\n", f"{MARK} 12,75\n", f"{MARK} -4.0\n", f"{MARK} nan\n"])
def test_missing_or_garbled_record(log):
    with pytest.raises(CpuError):
        last_seconds(log)


def test_read_fails_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.cpu", "read", str(tmp_path / "run.log")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout


def test_record_matches_the_process_time(tmp_path):
    deck = tmp_path / "cpu_record.sp"
    deck.write_text((ROOT / "tests" / "cases" / "cpu_record.sp").read_text().replace("$ROOT", str(ROOT)))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert run.returncode == 0, run.stdout + run.stderr
    (tmp_path / "run.log").write_text(run.stdout)

    # The children's time also holds the recorder's own start-up, a few hundredths of a second.
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert spent > 0.3
    result = subprocess.run([sys.executable, "-m", "meas.cpu", "read", str(tmp_path / "run.log")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "cpu_s"
    assert 0.85 * spent - 0.02 <= float(value) <= spent + 0.02
