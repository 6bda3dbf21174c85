"""DNL and INL of the converter from the ten self-test counts."""

import math
import numbers
import re
import sys
from dataclasses import dataclass

from thusar import isd

BITS = 10
CODES = 2 ** BITS
MSB_BITS = 6                      # b4 to b9, MCT 0 to 5
LSB_BITS = 4                      # b0 to b3, MCT 6 to 9
MSB_FULL_SCALE = 1008.0           # 63 units of 16 LSB
LSB_SCALE_NOMINAL = 1 / 16        # LSB unit on x against MSB unit
NOMINAL = [2.0 ** bit for bit in range(BITS)]

COUNT_NAMES = [f"count{index}" for index in range(MSB_BITS + LSB_BITS)]
BRIDGE_NAME = "bridge"


@dataclass
class Linearity:
    """Static linearity against the best-fit line, in LSB of that line.

    dnl[k] is the DNL of code k + 1 (codes 1 to 1022). inl[k] is the INL at the
    transition level into code k + 1 (levels 1 to 1023), the figure that the project
    quotes. inl_centre[k] is the INL at the centre of code k + 1 (codes 1 to 1022),
    measured from the same line. The maxima are absolute values.
    """

    dnl: list
    inl: list
    inl_centre: list
    dnl_max: float
    inl_max: float
    inl_centre_max: float


# TRANSFER AND FIT
def levels(weights):
    """Transition levels of codes 1 to 1023 in LSB, weights[k] being the weight of b_k.

    Superposition of the bit weights on x, with the offset common to every level left
    out, since the best-fit line takes it away.
    """
    if len(weights) != BITS:
        raise ValueError(f"{len(weights)} weights for {BITS} bits")
    if not all(math.isfinite(weight) for weight in weights):
        raise ValueError(f"weights not finite: {list(weights)}")
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(1, CODES)]


def dnl_inl(transitions):
    """Linearity of a transfer from its transition levels, the first one into code 1.

    The INL is read from the levels against the line. It equals the running sum of
    DNL in equation (8) of the reference once the best-fit line is taken out.
    """
    count = len(transitions)
    if count < 3:
        raise ValueError(f"{count} transition levels are too few for a line and its residue")
    if not all(math.isfinite(level) for level in transitions):
        raise ValueError("transition levels not finite")

    # least-squares line through (code, level)
    codes = range(1, count + 1)
    code_mean = sum(codes) / count
    level_mean = sum(transitions) / count
    slope = (sum((code - code_mean) * (level - level_mean) for code, level in zip(codes, transitions))
             / sum((code - code_mean) ** 2 for code in codes))
    if slope <= 0:
        raise ValueError(f"the levels fall with the code (best-fit LSB {slope:g})")
    offset = level_mean - slope * code_mean

    dnl = [(upper - lower) / slope - 1 for lower, upper in zip(transitions, transitions[1:])]
    inl = [(level - offset - slope * code) / slope for code, level in zip(codes, transitions)]
    inl_centre = [(lower + upper) / 2 for lower, upper in zip(inl, inl[1:])]
    return Linearity(dnl, inl, inl_centre,
                     max(abs(value) for value in dnl),
                     max(abs(value) for value in inl),
                     max(abs(value) for value in inl_centre))


# WEIGHTS FROM COUNTS
# The weights are built as in the controller, W_0 = V_0 and W_i = V_i + W_0 + ... +
# W_(i-1), which inverts equations (5) and (6) of "Reduced-code static linearity test
# of split-capacitor SAR ADCs using an embedded incremental Sigma-Delta converter"
# (section II.C). The sum in (6) there starts at j = 1, but the 4-bit example of
# section II.B subtracts W_0 as well, so it is taken from j = 0. The paper scales the
# segments by 2^L and V_ref/2^N (equations (3) and (4)). Here the MSB weights are scaled
# to 1008 LSB instead, as in the controller, so the ISD's gain and any count bias common
# to the MCTs drop out. The controller's rounding to quarter LSB is left out, because
# these are estimates of the DAC and not of the corrected code.
def check_count(count, name):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise ValueError(f"{name} is not a whole count: {count!r}")
    if not 0 <= count <= isd.CYCLES:
        raise ValueError(f"{name} = {count} is outside 0 to {isd.CYCLES}")


def carry_weights(carries):
    """Bit weights from the widths of a segment's major carries, lowest bit first:
    W_0 = V_0 and W_i = V_i + W_0 + ... + W_(i-1)."""
    weights = []
    for carry in carries:
        weights.append(carry + sum(weights))
    return weights


def segment_weights(counts):
    """Bit weights of one segment in count units, lowest bit first."""
    return carry_weights([isd.width(count) for count in counts])


def weights_from_counts(msb_counts, lsb_counts, bridge_count=None, bridge_share=1.0):
    """Weights of b0 to b9 in LSB from MCT 0 to 5 (b4 to b9) and MCT 6 to 9 (b0 to b3).

    bridge_count is the count of b3 stepped with x at the virtual ground, which gives
    the LSB segment's weight on x. With x at the virtual ground, node a's coupling to
    vg carries charge beside the bridge, so only bridge_share of the count's charge
    is b3's weight on x in a conversion; the share is a figure of the drawn core
    (datasheet). Without the count the LSB unit is taken as 1/16 of the MSB unit on x. Note that half a count in about 23 leaves the scale uncertain by about
    2 %, which is 0.3 LSB at the codes where b4 takes over from b3 to b0.
    """
    if len(msb_counts) != MSB_BITS or len(lsb_counts) != LSB_BITS:
        raise ValueError(f"{len(msb_counts)} MSB and {len(lsb_counts)} LSB counts, "
                         f"expected {MSB_BITS} and {LSB_BITS}")
    for index, count in enumerate(list(msb_counts) + list(lsb_counts)):
        check_count(count, f"MCT {index}")

    msb = segment_weights(msb_counts)
    lsb = segment_weights(lsb_counts)

    # LSB segment on x
    if bridge_count is None:
        lsb_scale = LSB_SCALE_NOMINAL
    else:
        check_count(bridge_count, "bridge count")
        if lsb[-1] <= 0 or isd.width(bridge_count) <= 0:
            raise ValueError(f"no positive LSB scale from the bridge count {bridge_count} "
                             f"and b3's weight {lsb[-1]:g}")
        if not bridge_share > 0:
            raise ValueError(f"bridge share {bridge_share!r} is not positive")
        lsb_scale = bridge_share * isd.width(bridge_count) / lsb[-1]

    # normalisation to the MSB full scale
    if sum(msb) <= 0:
        raise ValueError(f"the MSB counts {list(msb_counts)} give no positive full scale")
    scale = MSB_FULL_SCALE / sum(msb)
    return [weight * lsb_scale * scale for weight in lsb] + [weight * scale for weight in msb]


def from_counts(msb_counts, lsb_counts, bridge_count=None, bridge_share=1.0):
    """Linearity of the converter from its self-test counts (see weights_from_counts)."""
    return dnl_inl(levels(weights_from_counts(msb_counts, lsb_counts, bridge_count, bridge_share)))


# COUNTS FILE
def read_counts(path):
    """(MSB counts, LSB counts, bridge count or None) from lines such as 'count0 = 47'.

    Blank lines and lines starting with # are skipped. Any other line must name
    count0 to count9 or bridge once, with a whole count of 0 to 64.
    """
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, separator, value = (part.strip() for part in text.partition("="))
            if not separator or name not in COUNT_NAMES + [BRIDGE_NAME] or not re.fullmatch(r"[+-]?\d+", value):
                raise ValueError(f"{path}:{number}: not a count line: {text!r}")
            if name in found:
                raise ValueError(f"{path}:{number}: {name} given twice")
            found[name] = int(value)
            check_count(found[name], f"{path}:{number}: {name}")

    missing = [name for name in COUNT_NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    counts = [found[name] for name in COUNT_NAMES]
    return counts[:MSB_BITS], counts[MSB_BITS:], found.get(BRIDGE_NAME)


def main(argv):
    # The bridge share of the drawn core at the part's corner comes from the datasheet.
    share = 1.0
    if len(argv) == 4 and argv[1] == "--bridge-share":
        try:
            share = float(argv[2])
        except ValueError:
            print(f"linearity: bridge share {argv[2]!r} is not a number", file=sys.stderr)
            return 2
        argv = [argv[0], argv[3]]
    if len(argv) != 2:
        print("usage: python3 -m thusar.linearity [--bridge-share SHARE] COUNTS_FILE", file=sys.stderr)
        return 2
    try:
        result = from_counts(*read_counts(argv[1]), bridge_share=share)
    except (OSError, ValueError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1
    print(f"dnl_max_lsb = {result.dnl_max:.3f}")
    print(f"inl_max_lsb = {result.inl_max:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
