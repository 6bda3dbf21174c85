"""Figures of the rtl bench from the controller testbench's logs (Icarus first, then Verilator)."""

import sys

from thusar.logfile import FigureError, read_figures


def summarise(icarus, verilator):
    """failures of both runs, reset_unknowns and cal_ready_clocks of the Icarus run."""
    names = ["failures", "reset_unknowns", "cal_ready_clocks"]
    first = read_figures(icarus, names)
    second = read_figures(verilator, ["failures", "cal_ready_clocks"])
    if first["cal_ready_clocks"] != second["cal_ready_clocks"]:
        raise FigureError("Icarus and Verilator disagree on cal_ready_clocks")
    return {
        "failures": int(first["failures"] + second["failures"]),
        "reset_unknowns": int(first["reset_unknowns"]),
        "cal_ready_clocks": int(first["cal_ready_clocks"]),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: rtlsum ICARUS_LOG VERILATOR_LOG", file=sys.stderr)
        return 2
    try:
        figures = summarise(argv[1], argv[2])
    except (OSError, FigureError) as problem:
        print(f"rtlsum: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
