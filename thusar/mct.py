"""Post script of the mct and bridge benches: the transistor count against an ideal ISD on static charges.

The deck floats the x-vg node and prints its voltage steps for the code step and for
the reference plate. Both charges land on the same node, so their ratio is the
ratio of the voltage steps, whatever the node's capacitance.
"""

import os
import sys

from thusar import isd
from thusar.logfile import FigureError, read_figures


def compare(dv_step_mv, dv_ref_mv, count):
    """(charge ratio, ideal count, |count - ideal|).

    The step code takes charge off the node (it falls) and the reference plate puts it
    back (it rises); anything else is a wrong measurement.
    """
    if dv_step_mv >= 0 or dv_ref_mv <= 0:
        raise ValueError(f"steps of the wrong sign: step {dv_step_mv} mV, reference {dv_ref_mv} mV")
    if not 0 <= count <= isd.CYCLES or count != int(count):
        raise ValueError(f"count {count} is not a count of {isd.CYCLES} cycles")
    ratio = -dv_step_mv / dv_ref_mv
    ideal = isd.count(ratio, 1.0)
    return ratio, ideal, abs(count - ideal)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = read_figures(os.path.join(folder, "run.log"), ["dv_step_mv", "dv_ref_mv", "count"])
        ratio, ideal, error = compare(figures["dv_step_mv"], figures["dv_ref_mv"], figures["count"])
    except (OSError, FigureError, ValueError) as problem:
        print(f"mct: {problem}", file=sys.stderr)
        return 1
    print(f"ratio = {ratio:.5f}")
    print(f"count_ideal = {ideal}")
    print(f"count_err = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
