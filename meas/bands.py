"""Band figures of the VCO bench: python3 -m meas.bands bands.dat

Each line of bands.dat is code, vctrl, frequency, buffer amplitude and 1 or 0 for whether the
tank kept its swing to the end of the run. A point that did not keep it is no band: the
figures are then stopped_points alone, and the band rows have no value at that corner.
"""

import sys

import numpy as np

CODES = range(16)
CONTROL_VOLTAGES = (0.35, 0.625, 0.90, 1.175, 1.45)
MIDDLE = 0.90
LOCK_MHZ = 3200.0
FLAT_PPM = 10


class BandsError(ValueError):
    pass


def read_table(path):
    """Frequency, buffer amplitude and sustained flag by code and control voltage."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise BandsError(f"cannot read {path}: {error.strerror}") from None

    table = {code: {} for code in CODES}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue

        where = f"{path} line {number}"
        if len(fields) != 5:
            raise BandsError(f"{where}: expected code, vctrl, frequency, amplitude and sustained, "
                             f"got {line.strip()!r}")
        try:
            code, sustained = int(fields[0]), int(fields[4])
            vctrl, frequency, amplitude = (float(field) for field in fields[1:4])
        except ValueError:
            raise BandsError(f"{where}: not a number in {line.strip()!r}") from None
        if code not in table:
            raise BandsError(f"{where}: code {code} is not one of 0 to {len(CODES) - 1}")
        if sustained not in (0, 1):
            raise BandsError(f"{where}: sustained is {sustained}, not 0 or 1")
        # A stopped point may have no frequency at all; a sustained one must have one.
        lowest_frequency = 0 if sustained == 0 else np.nextafter(0, 1)
        if not (np.isfinite(frequency) and frequency >= lowest_frequency
                and np.isfinite(amplitude) and amplitude >= 0):
            raise BandsError(f"{where}: frequency or amplitude out of range in {line.strip()!r}")

        nominal = [v for v in CONTROL_VOLTAGES if abs(v - vctrl) < 1e-3]
        if not nominal:
            raise BandsError(f"{where}: vctrl {vctrl} V is not one of {CONTROL_VOLTAGES}")
        if nominal[0] in table[code]:
            raise BandsError(f"{where}: code {code} at {nominal[0]} V appears twice")
        table[code][nominal[0]] = (frequency, amplitude, sustained)

    for code in CODES:
        missing = [v for v in CONTROL_VOLTAGES if v not in table[code]]
        if missing:
            raise BandsError(f"{path}: code {code} has no run at vctrl {missing} V")
    return table


def stopped(table):
    """(code, vctrl) of every run whose tank did not keep its swing."""
    return [(code, v) for code in CODES for v in CONTROL_VOLTAGES if not table[code][v][2]]


def figures(table):
    """Figures as (name, value) pairs, in MHz, MHz/V, mV and GHz."""
    dead = stopped(table)
    if dead:
        return [("stopped_points", len(dead))]
    vctrl = np.array(CONTROL_VOLTAGES)
    lowest, highest = CONTROL_VOLTAGES[0], CONTROL_VOLTAGES[-1]
    result = [("stopped_points", 0)]
    fine, gain, amp, lock_gain = {}, {}, {}, {}

    for code in CODES:
        f = np.array([table[code][v][0] for v in CONTROL_VOLTAGES]) / 1e6
        # Slow-cold bands stop tuning above about 1 V, and there two runs can read the same
        # frequency or one 10 kHz lower. A fall under 10 ppm is such a flat end, not a swapped sign.
        falling = np.flatnonzero(np.diff(f) < -FLAT_PPM * 1e-6 * f[:-1])
        if len(falling):
            k = falling[0]
            raise BandsError(f"band {code}: frequency does not rise with vctrl "
                             f"({f[k]:.3f} MHz at {vctrl[k]} V, {f[k + 1]:.3f} MHz at {vctrl[k + 1]} V); "
                             f"a negative gain means a swapped sign")

        fine[code] = f[-1] - f[0]
        gain[code] = np.sum((vctrl - vctrl.mean()) * (f - f.mean())) / np.sum((vctrl - vctrl.mean()) ** 2)
        amp[code] = 1e3 * min(table[code][v][1] for v in CONTROL_VOLTAGES)
        result += [
            (f"band{code}_fine_mhz", fine[code]),
            (f"band{code}_gain_mhz_per_v", gain[code]),
            (f"band{code}_amp_mv", amp[code]),
        ]

        # local gain where the band holds 3.2 GHz
        held = np.flatnonzero((f[:-1] <= LOCK_MHZ) & (f[1:] >= LOCK_MHZ))
        if len(held):
            k = held[0]
            lock_gain[code] = (f[k + 1] - f[k]) / (vctrl[k + 1] - vctrl[k])
            result.append((f"band{code}_gain_3g2_mhz_per_v", lock_gain[code]))

    # No band at 3.2 GHz leaves nothing to judge, which must not read as a small spread.
    if not lock_gain:
        raise BandsError(f"no band holds {LOCK_MHZ / 1e3:g} GHz between {lowest} and {highest} V")

    bottom = np.array([table[code][lowest][0] for code in CODES]) / 1e6
    top = np.array([table[code][highest][0] for code in CODES]) / 1e6
    step = np.diff([table[code][MIDDLE][0] for code in CODES]) / 1e6
    overlap = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])

    # The highest amplitude is taken over every run, not over the band minima,
    # so that a peak in the middle of a band is not hidden.
    amp_max = 1e3 * max(table[code][v][1] for code in CODES for v in CONTROL_VOLTAGES)

    result += [
        ("fine_min_mhz", min(fine.values())),
        ("gain_min_mhz_per_v", min(gain.values())),
        ("gain_max_mhz_per_v", max(gain.values())),
        ("amp_min_mv", min(amp.values())),
        ("amp_max_mv", amp_max),
        ("step_min_mhz", step.min()),
        ("step_max_mhz", step.max()),
        ("band_bottom_ghz", bottom.min() / 1e3),
        ("band_top_ghz", top.max() / 1e3),
        ("overlap_mhz", overlap.min()),
        ("gain_3g2_min_mhz_per_v", min(lock_gain.values())),
        ("gain_3g2_max_mhz_per_v", max(lock_gain.values())),
        ("gain_spread", max(lock_gain.values()) / min(lock_gain.values())),
    ]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m meas.bands BANDS_FILE")
    try:
        table = read_table(argv[0])
        lines = [f"{name} = {value:.6g}" for name, value in figures(table)]
    except BandsError as error:
        sys.exit(f"meas.bands: {error}")
    dead = stopped(table)
    if dead:
        points = ", ".join(f"code {code} at {v} V" for code, v in dead)
        lines.append(f"meas.bands: no band figures, the tank did not keep its swing at {points}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
