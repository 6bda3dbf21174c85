"""Post script of the isd0 bench: the charge a cycle in each half of two zero-step runs."""

import os
import sys

from thusar.logfile import FigureError, read_figures
from thusar.waveform import WaveformError, read_wrdata, rising_edges, value_at

CYCLES = 64
HALF = CYCLES // 2
SETTINGS = ["x", "a"]  # index 10, then index 11
COUNT_BITS = [f"n{bit}" for bit in range(6, -1, -1)]
NAMES = ["tdone", "flip"] + COUNT_BITS + ["mod", "out", "vg", "mclk"]

# mod is latched within the strobe, about 8 ns, and read well before the next one
DECISION_DELAY = 20e-9
COUNT_DELAY = 50e-9


def half_charges(states, ups, q_ref):
    """(first half, second half, flip, count) from the 64 strobes of one run.

    states: integrator state C_f (out - vg) at each strobe. ups: modulator output at
    each strobe, 1 when out is above vcm. The charges are a cycle, in the sense of the
    state, and the flip figure is the charge that the flip adds once on top of
    changing the state's sign. The reference takes q_ref off the state in the first
    half and puts it on in the second, in the cycle after a decision of 1.
    """
    if len(states) != CYCLES or len(ups) != CYCLES:
        raise ValueError(f"{len(states)} strobes in a run of {CYCLES} cycles")
    decisions = [up if cycle < HALF else 1 - up for cycle, up in enumerate(ups)]

    first = (states[HALF - 1] - states[0] + q_ref * sum(decisions[:HALF - 1])) / (HALF - 1)
    second = (states[-1] - states[HALF] - q_ref * sum(decisions[HALF:-1])) / (HALF - 1)
    flip = states[HALF] + states[HALF - 1] - second - q_ref * decisions[HALF - 1]
    return first, second, flip, sum(decisions)


def runs(time, data, vdd, cf_ff):
    """(states in aC, ups, controller count) of each run in the record."""
    strobes = rising_edges(time, data["mclk"], vdd / 2)
    done = rising_edges(time, data["tdone"], vdd / 2)
    if len(strobes) != CYCLES * len(SETTINGS) or len(done) != len(SETTINGS):
        raise ValueError(f"{len(strobes)} strobes and {len(done)} finished runs, "
                         f"expected {CYCLES * len(SETTINGS)} and {len(SETTINGS)}")
    result = []
    for run, finished in enumerate(done):
        times = strobes[run * CYCLES:(run + 1) * CYCLES]
        if times[-1] > finished:
            raise ValueError(f"run {run + 1} finished before its last strobe")
        for cycle, when in enumerate(times):
            flipped = value_at(time, data["flip"], when) > vdd / 2
            if flipped != (cycle >= HALF):
                raise ValueError(f"run {run + 1}: flip is {int(flipped)} at strobe {cycle + 1}")
        states = [1e3 * cf_ff * (value_at(time, data["out"], when) - value_at(time, data["vg"], when))
                  for when in times]
        ups = [int(value_at(time, data["mod"], when + DECISION_DELAY) > vdd / 2) for when in times]
        count = 0
        for name in COUNT_BITS:
            count = 2 * count + int(value_at(time, data[name], finished + COUNT_DELAY) > vdd / 2)
        result.append((states, ups, count))
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = read_figures(os.path.join(folder, "run.log"), ["cf_ff", "q_ref_ac"])
        if figures["cf_ff"] <= 0 or figures["q_ref_ac"] <= 0:
            raise ValueError("the capacitor estimates must be positive")
        time, data = read_wrdata(os.path.join(folder, "isd0.dat"), NAMES)
        q_ref = figures["q_ref_ac"]
        lines = []
        for setting, (states, ups, count) in zip(SETTINGS, runs(time, data, vdd, figures["cf_ff"])):
            first, second, flip, ones = half_charges(states, ups, q_ref)
            if ones != count:
                raise ValueError(f"{ones} ones at the strobes, the controller counted {count}")
            chopped = (first - second) / 2
            lines += [
                f"count_{setting} = {count}",
                f"q_h1_{setting}_ac = {first:.2f}",
                f"q_h2_{setting}_ac = {second:.2f}",
                f"q_chop_{setting}_ac = {chopped:.2f}",
                f"q_h1_{setting}_counts = {CYCLES * first / q_ref:.3f}",
                f"q_h2_{setting}_counts = {CYCLES * second / q_ref:.3f}",
                f"q_chop_{setting}_counts = {CYCLES * chopped / q_ref:.3f}",
                f"q_flip_{setting}_ac = {flip:.2f}",
                f"q_flip_{setting}_counts = {flip / q_ref:.3f}",
            ]
    except (OSError, FigureError, WaveformError, ValueError) as problem:
        print(f"isd0: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
