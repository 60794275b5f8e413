"""Sampler-count criterion and harmonic decoder tables for the divider-less frequency calibration."""

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

TAPS = 16
REFERENCE_HZ = 100e6
TAP_SECONDS = 1.0 / (REFERENCE_HZ * TAPS)
SKEW_BINS = 12

HIGH, ZERO, LOW = 0b100, 0b010, 0b001
CODE_BITS = {"H": HIGH, "0": ZERO, "L": LOW}
HARMONIC_BITS = 4
ROW_BITS = HARMONIC_BITS + 3 * TAPS


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    amplitude_min: float = 0.255
    amplitude_max: float = 0.345
    threshold: float = 0.150
    offset: float = 0.015
    skew: float = 30e-12
    tap_error: float = 12e-12
    harmonics: int = 4


# Sampler-count criterion

def harmonic_reach(ratio, relative_range):
    """Largest i of equation 2, ceil(delta f / f_ref) with delta f = range x N x f_ref."""
    return math.ceil(Fraction(str(relative_range)) * ratio)


def samples_on_zero_crossings(ratio, harmonic, count):
    """Equation 3: count phases over one reference period are a whole number of half periods apart."""
    return Fraction(2 * (ratio + harmonic), count).denominator == 1


def phases_needed(ratio, relative_range, available=TAPS):
    """Least count of evenly spaced phases that sees every false lock; available=None lifts the DLL limit."""
    if ratio < 1:
        raise TableError(f"ratio must be a positive integer, got {ratio}")
    if not 0 < Fraction(str(relative_range)) < 1:
        raise TableError(f"relative range must lie between 0 and 1, got {relative_range}")
    reach = harmonic_reach(ratio, relative_range)
    if reach >= ratio:
        raise TableError(f"range {relative_range} reaches below the reference at ratio {ratio}")

    if available is None:
        candidates = range(1, 2 * ratio + 1)
    else:
        candidates = [count for count in range(1, available + 1) if available % count == 0]

    for count in candidates:
        if not samples_on_zero_crossings(ratio, 0, count):
            continue
        if not any(samples_on_zero_crossings(ratio, sign * i, count)
                   for i in range(1, reach + 1) for sign in (1, -1)):
            return count
    limit = f"of the {available} phases " if available else ""
    raise TableError(
        f"no count {limit}separates harmonics 1 to {reach} at ratio {ratio} and range {relative_range}")


# Decoder rows

def lock_phase(polarity):
    """Oscillator phase at the main sample in lock: a rising zero crossing for polarity 0."""
    return 0.0 if polarity == 0 else math.pi


def oscillator_hz(ratio, harmonic):
    return (ratio + harmonic) * REFERENCE_HZ


def sample_volts(ratio, harmonic, polarity, tap, amplitude, skew, tap_error=0.0):
    frequency = oscillator_hz(ratio, harmonic)
    return amplitude * math.sin(
        lock_phase(polarity) + 2 * math.pi * frequency * (skew + tap * TAP_SECONDS + tap_error))


def window_code(volts, upper, lower):
    if volts > upper:
        return "H"
    if volts < lower:
        return "L"
    return "0"


def _crosses(phase, low, high):
    """True if phase + 2 pi m lies in [low, high] for some integer m."""
    return phase + 2 * math.pi * math.ceil((low - phase) / (2 * math.pi)) <= high


def reachable_codes(phase_low, phase_high, spread):
    """Mask of codes that some amplitude, threshold pair and phase in [phase_low, phase_high] give."""
    sin_max = 1.0 if _crosses(math.pi / 2, phase_low, phase_high) else max(
        math.sin(phase_low), math.sin(phase_high))
    sin_min = -1.0 if _crosses(-math.pi / 2, phase_low, phase_high) else min(
        math.sin(phase_low), math.sin(phase_high))
    crosses_zero = (_crosses(0.0, phase_low, phase_high)
                    or _crosses(math.pi, phase_low, phase_high))
    sin_abs_min = 0.0 if crosses_zero else min(abs(math.sin(phase_low)), abs(math.sin(phase_high)))

    # Boundary values count as reachable, so that rounding can only widen a row.
    mask = 0
    if spread.amplitude_max * sin_max >= spread.threshold - spread.offset:
        mask |= HIGH
    if spread.amplitude_min * sin_abs_min <= spread.threshold + spread.offset:
        mask |= ZERO
    if spread.amplitude_max * sin_min <= -(spread.threshold - spread.offset):
        mask |= LOW
    return mask


def row_masks(ratio, polarity, harmonic, skew_low, skew_high, spread):
    """Codes each tap can show for one harmonic with the skew in [skew_low, skew_high]."""
    radians_per_second = 2 * math.pi * oscillator_hz(ratio, harmonic)
    masks = []
    for tap in range(TAPS):
        centre = lock_phase(polarity) + radians_per_second * tap * TAP_SECONDS
        masks.append(reachable_codes(
            centre + radians_per_second * (skew_low - spread.tap_error),
            centre + radians_per_second * (skew_high + spread.tap_error),
            spread))
    return tuple(masks)


def skew_bins(spread):
    width = 2 * spread.skew / SKEW_BINS
    return [(-spread.skew + n * width, -spread.skew + (n + 1) * width) for n in range(SKEW_BINS)]


def holds_high_and_low(masks):
    """True if every pattern allowed by the row holds a high and a low code."""
    return HIGH in masks and LOW in masks


def may_hold_high_and_low(masks):
    """True if some pattern allowed by the row holds a high and a low code."""
    high_taps = {tap for tap, mask in enumerate(masks) if mask & HIGH}
    low_taps = {tap for tap, mask in enumerate(masks) if mask & LOW}
    return bool(high_taps) and bool(low_taps) and len(high_taps | low_taps) > 1


def overlaps(first, second):
    return all(a & b for a, b in zip(first, second))


def find_ambiguities(true_lock_rows, false_lock_rows):
    """Faults of a table: a false lock that can pass for true lock, or two harmonics sharing a pattern."""
    faults = []
    for masks in true_lock_rows:
        if may_hold_high_and_low(masks):
            faults.append((0, None, masks))
    for harmonic, masks in false_lock_rows:
        if not holds_high_and_low(masks):
            faults.append((harmonic, 0, masks))
    for n, (harmonic, masks) in enumerate(false_lock_rows):
        for other, other_masks in false_lock_rows[n + 1:]:
            if other != harmonic and overlaps(masks, other_masks):
                faults.append((harmonic, other, masks))
    return faults


def drop_covered(rows):
    """Remove rows whose patterns another row of the same harmonic already allows."""
    unique = list(dict.fromkeys(rows))
    kept = []
    for harmonic, masks in unique:
        covered = any(
            other == harmonic and other_masks != masks
            and all(mask | wider == wider for mask, wider in zip(masks, other_masks))
            for other, other_masks in unique)
        if not covered:
            kept.append((harmonic, masks))
    return kept


def build_rows(ratio, polarity, spread):
    true_lock_rows = []
    false_lock_rows = []
    for harmonic in range(-spread.harmonics, spread.harmonics + 1):
        for skew_low, skew_high in skew_bins(spread):
            masks = row_masks(ratio, polarity, harmonic, skew_low, skew_high, spread)
            if harmonic == 0:
                true_lock_rows.append(masks)
            else:
                false_lock_rows.append((harmonic, masks))
    return true_lock_rows, false_lock_rows


def build_tables(ratio, spread):
    """Decoder rows for both polarities, and a message for every ambiguity found."""
    tables = {}
    messages = []
    for polarity in (0, 1):
        true_lock_rows, false_lock_rows = build_rows(ratio, polarity, spread)
        for harmonic, other, masks in find_ambiguities(true_lock_rows, false_lock_rows):
            if other is None:
                fault = "true lock can show both high and low codes"
            elif other == 0:
                fault = "a pattern without a high or a low code reads as true lock"
            else:
                fault = f"a pattern also decodes as i = {other:+d}"
            messages.append(
                f"polarity {polarity}, i = {harmonic:+d} ({oscillator_hz(ratio, harmonic) / 1e9:.1f} GHz): "
                f"{fault}; taps 0 to 15 allow {format_masks(masks)}")
        tables[polarity] = drop_covered(false_lock_rows)
    return tables, messages


def format_masks(masks):
    return " ".join("".join(code for code, bit in CODE_BITS.items() if mask & bit) or "-"
                    for mask in masks)


def row_patterns(masks):
    patterns = [""]
    for mask in masks:
        patterns = [p + code for p in patterns for code, bit in CODE_BITS.items() if mask & bit]
    return patterns


def count_patterns(tables):
    return sum(len({p for _, masks in rows for p in row_patterns(masks)}) for rows in tables.values())


# Decoding

def decode(pattern, rows):
    """Harmonic of a pattern of 'H', '0' and 'L', tap 0 first; None if no row allows it."""
    if len(pattern) != TAPS or set(pattern) - set(CODE_BITS):
        raise TableError(f"pattern must be {TAPS} codes of H, 0 and L, got {pattern!r}")
    if "H" not in pattern or "L" not in pattern:
        return 0
    found = {harmonic for harmonic, masks in rows
             if all(CODE_BITS[code] & mask for code, mask in zip(pattern, masks))}
    if len(found) > 1:
        raise TableError(f"pattern {pattern} matches harmonics {sorted(found)}")
    return found.pop() if found else None


def pattern_of(ratio, harmonic, polarity, amplitude=0.300, skew=0.0, tap_errors=None,
               upper=0.150, lower=-0.150):
    tap_errors = tap_errors if tap_errors is not None else [0.0] * TAPS
    return "".join(
        window_code(sample_volts(ratio, harmonic, polarity, tap, amplitude, skew, tap_errors[tap]),
                    upper, lower)
        for tap in range(TAPS))


# SystemVerilog package

def row_word(harmonic, masks):
    word = harmonic & ((1 << HARMONIC_BITS) - 1)
    for mask in reversed(masks):
        word = (word << 3) | mask
    return word


def package_text(tables, command):
    count = max(len(rows) for rows in tables.values())
    digits = (ROW_BITS + 3) // 4
    lines = [
        f"// Generated by `{command}`; do not edit.",
        "`timescale 1ns / 1ps",
        "",
        "package afc_table_pkg;",
        "",
        f"  localparam int TAPS = {TAPS};",
        f"  localparam int ROWS = {count};",
        f"  localparam int ROW_BITS = {ROW_BITS};",
        "",
    ]
    names = {0: "RISING_ROWS", 1: "FALLING_ROWS"}
    for polarity, rows in tables.items():
        padded = rows + [(0, (0,) * TAPS)] * (count - len(rows))
        lines.append(f"  // Row r at bits r*ROW_BITS, {{harmonic[3:0], tap 15 .. tap 0 as {{high, zero, low}}}}")
        lines.append(f"  localparam logic [ROWS*ROW_BITS-1:0] {names[polarity]} = {{")
        for n in reversed(range(count)):
            harmonic, masks = padded[n]
            separator = "," if n else " "
            label = f"i = {harmonic:+d}" if any(masks) else "unused"
            lines.append(f"    {ROW_BITS}'h{row_word(harmonic, masks):0{digits}x}{separator}  // {label}")
        lines.append("  };")
        lines.append("")
    lines += [
        "  // Returns {valid, harmonic}; a pattern without both high and low codes is true lock.",
        "  function automatic logic [4:0] decode_harmonic(input logic polarity,",
        "                                                 input logic [TAPS-1:0] high,",
        "                                                 input logic [TAPS-1:0] low);",
        "    logic [ROWS*ROW_BITS-1:0] rows;",
        "    logic [ROW_BITS-1:0] row;",
        "    logic [2:0] code;",
        "    logic match;",
        "",
        "    // A tap with both high and low set is a comparator fault and leaves the pattern undecoded.",
        "    rows = polarity ? FALLING_ROWS : RISING_ROWS;",
        "    decode_harmonic = 5'b0_0000;",
        "    if ((high & low) == '0) begin",
        "      if (high == '0 || low == '0)",
        "        decode_harmonic = 5'b1_0000;",
        "      else",
        "        for (int r = 0; r < ROWS; r++) begin",
        "          row = rows[r*ROW_BITS +: ROW_BITS];",
        "          match = 1'b1;",
        "          for (int k = 0; k < TAPS; k++) begin",
        "            code = {high[k], ~(high[k] | low[k]), low[k]};",
        "            if ((row[3*k +: 3] & code) == 3'b000)",
        "              match = 1'b0;",
        "          end",
        "          if (match)",
        "            decode_harmonic = {1'b1, row[ROW_BITS-1 -: 4]};",
        "        end",
        "    end",
        "  endfunction",
        "",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


# Command line

def positive_fraction(text):
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"must lie between 0 and 1: {text!r}")
    return text


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}")
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text!r}")
    return value


def picoseconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not 0 <= value < 1000:
        raise argparse.ArgumentTypeError(f"must lie between 0 and 1000 ps: {text!r}")
    return value


def millivolts(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not 0 < value < 1000:
        raise argparse.ArgumentTypeError(f"must lie between 0 and 1000 mV: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.afc_table",
                                     description="Sampler-count criterion and decoder tables.")
    parser.add_argument("--ratio", type=positive_int, required=True)
    parser.add_argument("--range", type=positive_fraction, required=True, dest="relative_range",
                        help="one-sided tuning range over the centre frequency")
    parser.add_argument("--harmonics", type=positive_int, default=Spread.harmonics,
                        help="decode i from -H to +H")
    parser.add_argument("--skew-ps", type=picoseconds, default=Spread.skew * 1e12,
                        help="main to tap-0 skew, either way")
    parser.add_argument("--tap-error-ps", type=picoseconds, default=Spread.tap_error * 1e12,
                        help="error of every DLL tap, either way")
    parser.add_argument("--amplitude-mv", type=millivolts, nargs=2, metavar=("LOW", "HIGH"),
                        default=[Spread.amplitude_min * 1e3, Spread.amplitude_max * 1e3],
                        help="sample amplitude at the comparator, on the scale of its window")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    if args.harmonics >= 2 ** (HARMONIC_BITS - 1):
        parser.error(f"--harmonics must stay below {2 ** (HARMONIC_BITS - 1)} to fit the signed row field")
    low, high = args.amplitude_mv
    if low > high:
        parser.error("--amplitude-mv takes the lower amplitude first")

    try:
        print(f"phases_needed = {phases_needed(args.ratio, args.relative_range)}")
    except TableError as error:
        print(f"afc_table: {error}", file=sys.stderr)
        return 1

    spread = Spread(skew=args.skew_ps * 1e-12, tap_error=args.tap_error_ps * 1e-12,
                    harmonics=args.harmonics, amplitude_min=low * 1e-3, amplitude_max=high * 1e-3)
    tables, messages = build_tables(args.ratio, spread)
    if messages:
        for message in messages:
            print(f"afc_table: ambiguous, {message}", file=sys.stderr)
        print(f"ambiguous = {len(messages)}")
        return 1

    print(f"rows = {sum(len(rows) for rows in tables.values())}")
    print(f"patterns = {count_patterns(tables)}")
    print("ambiguous = 0")
    if args.out:
        command = "python3 -m model.afc_table " + " ".join(
            sys.argv[1:] if argv is None else argv)
        args.out.write_text(package_text(tables, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
