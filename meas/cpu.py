"""CPU time of a bench's ngspice run, recorded from inside the deck and read back from its log."""

import os
import re
import sys

MARK = "ngspice process cpu seconds:"
LEVELS = 8


class CpuError(ValueError):
    pass


def parse_stat(text, ticks):
    """(command name, parent pid, user plus system seconds) from the text of /proc/PID/stat."""
    # The command name sits in parentheses and may itself hold spaces and parentheses.
    opening, closing = text.find("("), text.rfind(")")
    fields = text[closing + 1:].split()
    if opening < 0 or closing < opening or len(fields) < 13:
        raise CpuError(f"not a /proc stat line: {text[:80]!r}")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise CpuError(f"not a /proc stat line: {text[:80]!r}") from None
    return text[opening + 1:closing], parent, (user + system) / ticks


def ngspice_seconds(start, read, ticks):
    """CPU seconds of the nearest ngspice process at or above the pid start."""
    pid = start
    for _ in range(LEVELS):
        if pid <= 1:
            break
        name, parent, seconds = parse_stat(read(pid), ticks)
        if name == "ngspice":
            return seconds
        pid = parent
    raise CpuError(f"no ngspice process above pid {start}")


# ngspice 45 here prints wall time under `rusage time`, which grows with the load on the
# machine, so we read the process's own counters instead.
def read_proc(pid):
    try:
        with open(f"/proc/{pid}/stat") as stream:
            return stream.read()
    except OSError as error:
        raise CpuError(f"cannot read /proc/{pid}/stat: {error.strerror}") from None


def last_seconds(text):
    """The CPU seconds of the last record in a run's log."""
    # ngspice's progress output can end without a newline, so a record may start mid-line.
    records = [line.rsplit(MARK, 1)[1].strip() for line in text.splitlines() if MARK in line]
    if not records:
        raise CpuError(f"no line {MARK!r} in the log")
    if not re.fullmatch(r"\d+(\.\d+)?", records[-1]):
        raise CpuError(f"garbled record {MARK} {records[-1]!r}")
    return float(records[-1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["record"]:
            seconds = ngspice_seconds(os.getppid(), read_proc, os.sysconf("SC_CLK_TCK"))
            print(f"\n{MARK} {seconds:.2f}", flush=True)
        elif len(argv) == 2 and argv[0] == "read":
            try:
                with open(argv[1], errors="replace") as stream:
                    text = stream.read()
            except OSError as error:
                raise CpuError(f"cannot read {argv[1]}: {error.strerror}") from None
            print(f"cpu_s = {last_seconds(text):.2f}")
        else:
            sys.exit("usage: python3 meas/cpu.py record | python3 -m meas.cpu read RUN_LOG")
    except CpuError as error:
        sys.exit(f"meas.cpu: {error}")


if __name__ == "__main__":
    main()
