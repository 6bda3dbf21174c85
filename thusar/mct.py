"""The mct and bridge benches: the transistor count against an ideal ISD on static
charges, and for MCT 5 against the error model's count from its own block runs.

The deck floats the x-vg node and prints its voltage steps for the code step and for
the reference plate. Both charges land on the same node, so their ratio is the
ratio of the voltage steps, whatever the node's capacitance.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from thusar import isd
from thusar.logfile import FigureError, read_figures

DECK_BODY = "benches/mct.inc"
RUN_FIGURES = ["dv_step_mv", "dv_ref_mv", "count", "out_min_h1", "out_max_h1", "out_min_h2",
               "out_max_h2", "flip_gap_ns", "flip_settle_ns"]
MODEL_BLOCKS = ("dac", "integrator")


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


def transistor_deck(header, netlist, root):
    """The deck body with its includes and the controller's path made absolute."""
    body = (root / DECK_BODY).read_text().replace("$ROOT", str(root))
    body = re.sub(r"^\.include (\S+)$", lambda match: f".include {root / 'benches' / match.group(1)}",
                  body, flags=re.MULTILINE)
    return (f"mct: MSB MCT 5 through the test entry, with a static charge measurement of the same DAC\n"
            f".include {header}\n.include {netlist}\n{body}.end\n")


def run(folder, header, netlist, root):
    """The transistor deck and the model's block runs side by side; the figures."""
    from thusar import blocks, model

    (folder / "blocks").mkdir(exist_ok=True)
    deck = folder / "mct_run.sp"
    deck.write_text(transistor_deck(header, netlist, root))
    with open(folder / "mct_run.log", "w") as log:
        simulation = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT)
        try:
            block_figures = blocks.run(MODEL_BLOCKS, folder / "blocks", header, netlist, jobs=2)
        finally:
            code = simulation.wait()
    if code != 0:
        raise FigureError(f"ngspice exited with {code} on {deck.name}")
    figures = read_figures(folder / "mct_run.log", RUN_FIGURES)
    ratio, ideal, error = compare(figures["dv_step_mv"], figures["dv_ref_mv"], figures["count"])
    parameters = model.Parameters.agreement(block_figures)
    model_count, model_err = model.model_error(parameters, figures["count"])
    figures.update(ratio=ratio, count_ideal=ideal, count_err=error,
                   model_ratio=model.test_ratios(parameters, model.Errors.none())[0][5],
                   model_count=model_count, model_err=model_err)
    for name in model.AGREEMENT_FIGURES:
        figures[f"model_{name}"] = block_figures[name]
    return figures


def main_run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as problem:
        print(f"mct: not set: {problem}", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, Path.cwd())
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"mct: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if argv[1:] == ["--run"]:
        return main_run()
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
