"""Post script of the mct bench: the transistor count against an ideal ISD on static charges."""

import os
import sys

from thusar import isd
from thusar.logfile import FigureError, read_figures


def compare(q_mct_fc, q_ref_fc, count):
    """(ideal count, |count - ideal|). The step must push charge in and the reference out."""
    if q_mct_fc <= 0 or q_ref_fc >= 0:
        raise ValueError(f"charges of the wrong sign: step {q_mct_fc} fC, reference {q_ref_fc} fC")
    if not 0 <= count <= isd.CYCLES or count != int(count):
        raise ValueError(f"count {count} is not a count of {isd.CYCLES} cycles")
    ideal = isd.count(q_mct_fc, -q_ref_fc)
    return ideal, abs(count - ideal)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = read_figures(os.path.join(folder, "run.log"), ["q_mct_fc", "q_ref_fc", "count"])
        ideal, error = compare(figures["q_mct_fc"], figures["q_ref_fc"], figures["count"])
    except (OSError, FigureError, ValueError) as problem:
        print(f"mct: {problem}", file=sys.stderr)
        return 1
    print(f"ratio = {figures['q_mct_fc'] / -figures['q_ref_fc']:.5f}")
    print(f"count_ideal = {ideal}")
    print(f"count_err = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
