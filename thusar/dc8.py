"""DC linearity of the dc8 bench: codes of eight inputs, error after offset and gain removal.

Run as a post script of the bench: reads dc8.dat in $SIGNOFF_DIR (or the folder given)
and prints the codes and max_err_lsb.
"""

import os
import sys

from thusar.waveform import WaveformError, read_wrdata, rising_edges, value_at

CLOCK_NS = 1000.0 / 14.0
BITS = [f"r{bit}" for bit in range(9, -1, -1)]
NAMES = ["vin", "valid"] + BITS

# valid rises on the rising edge of clock 13, the sampling instant is the rising edge of 3
SAMPLE_BEFORE_VALID = 10 * CLOCK_NS * 1e-9
TRACK_LENGTH = 3 * CLOCK_NS * 1e-9
SETTLED_V = 50e-6


def frames(time, data, vdd):
    """(input at the sampling instant, raw code) of every conversion with a settled input."""
    result = []
    for edge in rising_edges(time, data["valid"], vdd / 2):
        sample = edge - SAMPLE_BEFORE_VALID
        if sample - TRACK_LENGTH < time[0]:
            continue
        read = edge + 0.1 * CLOCK_NS * 1e-9
        if read > time[-1]:
            continue
        code = 0
        for name in BITS:
            code = 2 * code + (value_at(time, data[name], read) > vdd / 2)
        vin = value_at(time, data["vin"], sample)
        earlier = value_at(time, data["vin"], sample - TRACK_LENGTH + 20e-9)
        if abs(vin - earlier) <= SETTLED_V:
            result.append((vin, code))
    return result


def strobe_residues(time, data, vdd):
    """x - vcmh in mV at each of the ten comparator strobes of every conversion.

    The strobes are the falling clock edges of clocks 3 to 12, half a clock after the
    rising edges that set each trial; valid rises on the rising edge of clock 13.
    """
    period = CLOCK_NS * 1e-9
    frames = []
    for edge in rising_edges(time, data["valid"], vdd / 2):
        strobes = [edge - (10 - bit) * period + 0.5 * period for bit in range(10)]
        if strobes[0] < time[0]:
            continue
        frames.append([1e3 * (value_at(time, data["x"], when) - value_at(time, data["vcmh"], when))
                       for when in strobes])
    return frames


def droops(time, data, vdd):
    """(x droop, vcmh droop) in mV, scaled to the nine clocks from the first strobe to the
    last, for every conversion but the first in the record.

    x moves with every trial, so both are read in the clock after the last trial (valid
    + 15 ns to valid + 65 ns, before S_R closes). No strobe falls in that clock, so the
    comparator's gate current is not in these figures; the hold bench has it.
    """
    period = CLOCK_NS * 1e-9
    quiet_start, quiet_stop = 15e-9, 65e-9
    scale = 1e3 * 9 * period / (quiet_stop - quiet_start)
    result = []
    for edge in rising_edges(time, data["valid"], vdd / 2)[1:]:
        if edge + quiet_stop > time[-1]:
            continue
        pair = []
        for name in ("x", "vcmh"):
            drift = value_at(time, data[name], edge + quiet_stop) - value_at(time, data[name], edge + quiet_start)
            pair.append(scale * drift)
        result.append(tuple(pair))
    if not result:
        raise WaveformError("no conversion after the first to read the droop from")
    return result


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def last_per_input(pairs, resolution=1e-3):
    """The last conversion of each distinct input level, in order of appearance."""
    levels = {}
    for vin, code in pairs:
        levels[round(vin / resolution)] = (vin, code)
    return list(levels.values())


def fit(pairs):
    """Least-squares line of code against input: (gain in codes/V, code at 0 V)."""
    if len(pairs) < 3:
        raise ValueError("need at least three inputs for offset and gain removal")
    count = len(pairs)
    mean_x = sum(vin for vin, _ in pairs) / count
    mean_y = sum(code for _, code in pairs) / count
    sxx = sum((vin - mean_x) ** 2 for vin, _ in pairs)
    if sxx == 0:
        raise ValueError("all inputs are equal")
    slope = sum((vin - mean_x) * (code - mean_y) for vin, code in pairs) / sxx
    return slope, mean_y - slope * mean_x


def max_error_lsb(pairs):
    """Largest |code - line| after a least-squares fit of code against input."""
    slope, offset = fit(pairs)
    return max(abs(code - (offset + slope * vin)) for vin, code in pairs)


def main(argv):
    """dc8 [FOLDER]: eight inputs, the droops of x and vcmh and max_err_lsb. edges [FOLDER]:
    six inputs, their codes and x - vcmh at every strobe."""
    edges = argv[0].endswith("edges")
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    names = NAMES + ["x", "vcmh"]
    record = "edges.dat" if edges else "dc8.dat"
    try:
        time, data = read_wrdata(os.path.join(folder, record), names)
    except (OSError, WaveformError) as error:
        print(f"dc8: {error}", file=sys.stderr)
        return 1
    # the edges inputs lie 0.4 mV apart, so they are told apart at 10 uV
    inputs = last_per_input(frames(time, data, vdd), 1e-5 if edges else 1e-3)
    expected = 6 if edges else 8
    if len(inputs) != expected:
        print(f"dc8: {len(inputs)} settled inputs converted, expected {expected}", file=sys.stderr)
        return 1
    for index, (vin, code) in enumerate(inputs, 1):
        print(f"vin_{index} = {vin:.6f}")
        print(f"code_{index} = {code}")
    if edges:
        residues = strobe_residues(time, data, vdd)
        for frame, values in enumerate(residues[-expected:], 1):
            for bit, value in zip(range(9, -1, -1), values):
                print(f"strobe_{frame}_b{bit}_mv = {value:.3f}")
        return 0
    try:
        frame_droops = droops(time, data, vdd)
    except WaveformError as error:
        print(f"dc8: {error}", file=sys.stderr)
        return 1
    print(f"x_droop_mv = {largest([x for x, _ in frame_droops]):.4f}")
    print(f"vcmh_droop_mv = {largest([vcmh for _, vcmh in frame_droops]):.4f}")
    gain, offset = fit(inputs)
    print(f"gain_codes_per_v = {gain:.3f}")
    print(f"offset_codes = {offset:.3f}")
    print(f"max_err_lsb = {max_error_lsb(inputs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
