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


def last_per_input(pairs, resolution=1e-3):
    """The last conversion of each distinct input level, in order of appearance."""
    levels = {}
    for vin, code in pairs:
        levels[round(vin / resolution)] = (vin, code)
    return list(levels.values())


def max_error_lsb(pairs):
    """Largest |code - line| after a least-squares fit of code against input."""
    if len(pairs) < 3:
        raise ValueError("need at least three inputs for offset and gain removal")
    count = len(pairs)
    mean_x = sum(vin for vin, _ in pairs) / count
    mean_y = sum(code for _, code in pairs) / count
    sxx = sum((vin - mean_x) ** 2 for vin, _ in pairs)
    if sxx == 0:
        raise ValueError("all inputs are equal")
    slope = sum((vin - mean_x) * (code - mean_y) for vin, code in pairs) / sxx
    return max(abs(code - (mean_y + slope * (vin - mean_x))) for vin, code in pairs)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, data = read_wrdata(os.path.join(folder, "dc8.dat"), NAMES)
    except (OSError, WaveformError) as error:
        print(f"dc8: {error}", file=sys.stderr)
        return 1
    inputs = last_per_input(frames(time, data, vdd))
    if len(inputs) != 8:
        print(f"dc8: {len(inputs)} settled inputs converted, expected 8", file=sys.stderr)
        return 1
    for index, (vin, code) in enumerate(inputs, 1):
        print(f"vin_{index} = {vin:.6f}")
        print(f"code_{index} = {code}")
    print(f"max_err_lsb = {max_error_lsb(inputs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
