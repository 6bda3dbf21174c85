import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thusar.logfile import FigureError, read_figures
from thusar.waveform import WaveformError, read_wrdata

BLOCKS = ("dac", "integrator", "hold", "noise", "tracking")
JOBS = 3
ROOT = Path(__file__).resolve().parent.parent

TITLES = {
    "dac": "major-carry and reference steps of the DAC in the conversion, test and bridge settings",
    "integrator": "integrator alone through phase_gen, fixed charge a cycle in each half and the flip",
    "hold": "x and vcmh held for one frame below, at and above vcm",
    "noise": "input-referred noise of the conversion comparator",
    "tracking": "full-scale sine near Nyquist tracked onto the MSB plates",
}


class BlockError(RuntimeError):
    pass


# LOG CHECKS
# ngspice goes on after a failed measure with the value that the name held before,
# so a failed measure voids the whole run, as does any error line.
LOG_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|measure .*failed|failed!|unable to open|"
                       r"undefined parameter|too (few|many) parameters|can't evaluate", re.I | re.M)


def log_errors(text):
    """Lines of an ngspice log that void its figures."""
    return [line.strip()[:200] for line in text.splitlines() if LOG_ERROR.search(line)]


# DAC
# Every charge is measured as a small step about vcm: the floating node's capacitance
# changes with its voltage (junctions, the OTA's input pair), so a whole bit's step
# of up to half a volt is not a charge. Each step is one major-carry transition (a
# bit up, the bits below it down) or the reference plate, taken in a window of its
# own: the reset switch holds the node while the code is preset, opens, and 100 ns
# later the code steps and 40 ns after that steps back. Half the difference of the
# two edges is the step, and a drift that is linear over the 80 ns drops out (it is
# 2 mV in 100 ns at ff_hot, a third of a step).
# Where a or x stays held at vcm (MSB and LSB test), the preset's charge pulls vcm,
# which recovers with about 60 ns from its divider, and the held node couples that
# through the bridge into the floating one, so those windows hold their reset 400 ns.
FIRST_WINDOW_NS = 300.0
PRESET_NS = 10.0
BEFORE_NS = 95.0                           # after the release
STEP_NS = 100.0
MIDDLE_NS = 135.0
RETURN_NS = 140.0
AFTER_NS = 175.0
WINDOW_END_NS = 180.0
REFERENCE_BIT = 10

# setting: switches while the node is reset, switches opened to float it, node read,
# reset time after the preset in ns
DAC_SETTINGS = {
    "conv": ({"rx": 1, "ra": 1, "sx": 0, "sa": 0, "sp": 1}, ("rx", "ra"), "xcore.x", 100.0),
    "isd": ({"rx": 0, "ra": 1, "sx": 1, "sa": 0, "sp": 1}, ("sp",), "xcore.x", 400.0),
    "lsb": ({"rx": 1, "ra": 0, "sx": 0, "sa": 1, "sp": 1}, ("sp",), "xcore.vg", 400.0),
    "bridge": ({"rx": 0, "ra": 1, "sx": 1, "sa": 0, "sp": 1}, ("sp", "ra"), "xcore.x", 100.0),
}
SWITCHES = ("rx", "ra", "sx", "sa", "sp")


def carry(bit, lowest, pedestal=()):
    """(preset, step) codes of the carry into bit: the bits from lowest up to it
    first, then the bit alone."""
    return set(range(lowest, bit)) | set(pedestal), {bit} | set(pedestal)


def dac_windows():
    """(figure, setting, preset bits, step bits) of every window, in order."""
    windows = []
    for index in range(6):
        windows.append((f"conv_mct{index}", "conv", *carry(4 + index, 4, pedestal=(3,))))
    for index in range(4):
        windows.append((f"conv_lsb{index}", "conv", *carry(index, 0)))
    for index in range(6):
        windows.append((f"isd_mct{index}", "isd", *carry(4 + index, 4)))
    windows.append(("isd_ref", "isd", set(), {REFERENCE_BIT}))
    for index in range(4):
        windows.append((f"lsb_mct{index}", "lsb", *carry(index, 0)))
    windows.append(("lsb_ref", "lsb", set(), {REFERENCE_BIT}))
    windows.append(("bridge_b3", "bridge", set(), {3}))
    windows.append(("bridge_ref", "bridge", set(), {REFERENCE_BIT}))
    return windows


DAC_STEPS = [window[0] for window in dac_windows()]


def pwl(points, vdd="{vdd}", edge_ns=1.0):
    """A PWL source text from (time ns, level 0 or 1) changes, 1 ns edges."""
    level = points[0][1]
    text = [f"0 {level and vdd or 0}"]
    for time_ns, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time_ns:g}n {level and vdd or 0} {time_ns + edge_ns:g}n {new and vdd or 0}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def dac_steps_deck():
    """The sources and measurements of the windows, for benches/model_dac.inc."""
    windows = dac_windows()
    switch_points = {name: [(0.0, 1 if name in ("rx", "ra", "sp") else 0)] for name in SWITCHES}
    code_points = {bit: [(0.0, 0)] for bit in range(REFERENCE_BIT + 1)}
    measures = []
    start = FIRST_WINDOW_NS
    for name, setting, preset, step in windows:
        reset, opened, node, hold = DAC_SETTINGS[setting]
        release = start + PRESET_NS + hold
        for switch in SWITCHES:
            switch_points[switch].append((start, reset[switch]))
            if switch in opened:
                switch_points[switch].append((release, 0))
        for bit in code_points:
            code_points[bit].append((start + PRESET_NS, int(bit in preset)))
            code_points[bit].append((release + STEP_NS, int(bit in step)))
            code_points[bit].append((release + RETURN_NS, int(bit in preset)))
        for suffix, at in (("b", BEFORE_NS), ("m", MIDDLE_NS), ("a", AFTER_NS)):
            measures.append(f"meas tran {name}_{suffix} find v({node}) at={release + at:g}n")
            measures.append(f"print {name}_{suffix}")
        start = release + WINDOW_END_NS
    stop = start
    lines = ["* SWITCH AND CODE SOURCES"]
    for switch, points in switch_points.items():
        lines.append(f"v{switch} {switch}_s 0 {pwl(sorted(points, key=lambda p: p[0]))}")
        lines.append(f"r{switch} {switch}_s {switch} 100")
    for bit, points in code_points.items():
        lines.append(f"vc{bit} c{bit}_s 0 {pwl(points)}")
        lines.append(f"rc{bit} c{bit}_s c{bit} 100")
    # Steps of up to 2 ns: the levels are flat where they are read, and at ff_hot the
    # MCT 5 and reference steps matched those of 0.5 ns steps within 0.5 uV.
    lines += ["", ".control", "set numdgt=10", "save xcore.x xcore.vg", f"tran 2n {stop:g}n"]
    lines += measures + [".endc", ""]
    return "\n".join(lines)


def dac_levels():
    return [f"{name}_{suffix}" for name in DAC_STEPS for suffix in "bma"]


def dac_figures(values):
    """Each step in mV: half the rise over the step less the rise over the return,
    both 40 ns long, so a linear drift drops out."""
    figures = {}
    for name in DAC_STEPS:
        before, middle, after = (values[f"{name}_{suffix}"] for suffix in "bma")
        step = 0.5 * ((middle - before) - (after - middle))
        if step <= 0:
            raise FigureError(f"{name} steps its node by {step * 1e3:.4g} mV, not upwards")
        # At ff_hot the floating node drifts 1.6 mV over the 80 ns, 0.44 of the bridge
        # step, and more with a lighter bridge; twice the step means a broken window.
        if abs((middle - before) + (after - middle)) > 2.0 * step:
            raise FigureError(f"{name}: the node drifted {(after - before) * 1e3:.4g} mV "
                              f"over a step of {step * 1e3:.4g} mV")
        figures[f"{name}_mv"] = step * 1e3
    return figures


# INTEGRATOR
# The deck runs twice: "step" raises the reference plate in the last cycle of the
# first half, "still" keeps it down. Both read the state s = out - vg at the end of
# every phase 2.
INTEGRATOR_CYCLES = 4
INTEGRATOR_CASES = ("step", "still")


def integrator_levels(case):
    return ([f"int_{case}_s_reset", f"int_{case}_out_reset", f"int_{case}_s_ref",
             f"int_{case}_s_flip"]
            + [f"int_{case}_s_h{half}_{cycle}" for half in (1, 2)
               for cycle in range(1, INTEGRATOR_CYCLES + 1)])


def mean_step(levels):
    steps = [after - before for before, after in zip(levels, levels[1:])]
    if not steps:
        raise FigureError("a half needs at least two cycles")
    return sum(steps) / len(steps)


def integrator_figures(values):
    """Figures of the integrator in units of the reference step Q_ref/C_f.

    The count's state is s/Q_ref in the first half, where a fixed charge enters as
    -fixed, and -s/Q_ref in the second, where it enters as +fixed_second; so both
    halves give fixed = -(change of s a cycle)/Q_ref. Through the flip the count's
    state goes from b to flip_gain b + flip_offset, both taken from the two runs.
    """
    def level(case, name):
        return values[f"int_{case}_{name}"]

    def half(case, number):
        return [level(case, f"s_h{number}_{cycle}") for cycle in range(1, INTEGRATOR_CYCLES + 1)]

    q_ref = level("still", "s_ref") - level("step", "s_ref")
    if q_ref <= 0:
        raise FigureError(f"the reference step raised the state by {-q_ref * 1e3:.4g} mV")
    if abs(level("step", "s_h1_1") - level("still", "s_h1_1")) > 0.01 * q_ref:
        raise FigureError("the two runs differ before the reference step")

    # The first cycle after the reset and the first after the flip carry one-off
    # charges, so each half's drift is taken over its later cycles. The second half
    # of "still" stays near the reset level, where the count keeps the state.
    drift_first = mean_step(half("step", 1))
    drift_second = mean_step(half("still", 2))
    drift_raised = mean_step(half("step", 2))

    reset = level("step", "s_reset")
    before = {case: (level(case, "s_ref") - reset) / q_ref for case in INTEGRATOR_CASES}
    after = {case: -(level(case, "s_flip") - reset) / q_ref for case in INTEGRATOR_CASES}
    gain = (after["step"] - after["still"]) / (before["step"] - before["still"])
    return {
        "fixed_h1": -drift_first / q_ref,
        "fixed_h2": -drift_second / q_ref,
        "fixed_h2_raised": -drift_raised / q_ref,
        "flip_gain": gain,
        "flip_offset": after["step"] - gain * before["step"],
        "qref_mv": q_ref * 1e3,
        "out_reset_v": level("step", "out_reset"),
    }


# HOLD
HOLD_CASES = ("lo", "mid", "hi")
HOLD_LEVELS = [f"hold_{case}_{node}_{end}" for case in HOLD_CASES
               for node in ("x", "h") for end in ("a", "b")]
HOLD_LEAST_OFFSET_V = 0.3


def hold_figures(values):
    """Change of x - vcmh over the frame in mV for each case, and the offset of x
    from vcmh that the low and high cases held."""
    start = {case: values[f"hold_{case}_x_a"] - values[f"hold_{case}_h_a"] for case in HOLD_CASES}
    end = {case: values[f"hold_{case}_x_b"] - values[f"hold_{case}_h_b"] for case in HOLD_CASES}
    offset = (start["hi"] - start["lo"]) / 2
    if not start["lo"] < start["mid"] < start["hi"] or offset < HOLD_LEAST_OFFSET_V:
        raise FigureError("x - vcmh at the start of the frames is "
                          + ", ".join(f"{start[case]:.3f} V" for case in HOLD_CASES)
                          + f", not about 0.45 V below, at and above vcm")
    figures = {f"hold_{case}_mv": (end[case] - start[case]) * 1e3 for case in HOLD_CASES}
    figures["hold_dx_v"] = offset
    return figures


# NOISE
NOISE_FILE = "noise.dat"


def boxcar_noise(frequency, density, window):
    """rms of a noise density (V/sqrt(Hz)) seen through a boxcar integration of the
    given window (s): the trapezoid of density^2 sinc^2(pi f window) over frequency."""
    if window <= 0:
        raise FigureError(f"the integration window is {window * 1e9:.3g} ns")
    if len(frequency) < 2 or len(frequency) != len(density):
        raise FigureError("the noise spectrum has too few points")
    power = []
    for f, value in zip(frequency, density):
        if f <= 0 or not math.isfinite(value) or value < 0:
            raise FigureError(f"the noise density at {f:.3g} Hz is {value}")
        phase = math.pi * f * window
        power.append(value * value * (math.sin(phase) / phase) ** 2)
    total = sum((high - low) * (a + b) / 2 for low, high, a, b
                in zip(frequency, frequency[1:], power, power[1:]))
    return math.sqrt(total)


def noise_figures(values, folder):
    frequency, data = read_wrdata(Path(folder) / NOISE_FILE, ["inoise"])
    window = values["comp_tint_ns"] * 1e-9
    return {"comp_noise_uv": boxcar_noise(frequency, data["inoise"], window) * 1e6,
            "comp_tint_ns": values["comp_tint_ns"]}


# TRACKING
# The fit takes one whole period of the input from 1 us, when vcm has long settled
# from the start of the sine (time constant about 60 ns).
TRACK_FILE = "tracking.dat"
TRACK_START = 1e-6
TRACK_PERIOD = 1 / 490.196e3
TRACK_LEAST_SAMPLES = 500


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise FigureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def tracking_fit(time, source, plates, start=TRACK_START, span=TRACK_PERIOD):
    """Fit plates = gain source + slope d(source)/dt + offset over [start, start + span)
    and return (gain, delay in s, offset, rms and peak of the residual). The delay is
    -slope/gain, positive when the plates lag the source."""
    inside = [index for index in range(1, len(time) - 1) if start <= time[index] < start + span]
    if len(inside) < TRACK_LEAST_SAMPLES:
        raise FigureError(f"{len(inside)} samples in the fit window")
    if time[inside[-1]] - time[inside[0]] < 0.99 * span:
        raise FigureError("the record ends before the fit window")
    rows = []
    for index in inside:
        derivative = (source[index + 1] - source[index - 1]) / (time[index + 1] - time[index - 1])
        rows.append((source[index], derivative, 1.0))
    targets = [plates[index] for index in inside]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(3)]
    gain, slope, offset = solve(normal, right)
    residual = [target - gain * row[0] - slope * row[1] - offset for row, target in zip(rows, targets)]
    rms = math.sqrt(sum(value * value for value in residual) / len(residual))
    peak = max(abs(value) for value in residual)
    return gain, -slope / gain, offset, rms, peak


def tracking_figures(values, folder):
    time, data = read_wrdata(Path(folder) / TRACK_FILE, ["source", "plates"])
    gain, delay, offset, rms, peak = tracking_fit(time, data["source"], data["plates"])
    if not 0.9 < gain < 1.1:
        raise FigureError(f"the plates follow the input with a gain of {gain:.4g}")
    return {"track_residual_uv": rms * 1e6, "track_peak_uv": peak * 1e6,
            "track_delay_ps": delay * 1e12, "track_gain": gain}


# RUN
PARSERS = {
    "dac": (dac_levels(), dac_figures),
    "integrator": ([name for case in INTEGRATOR_CASES for name in integrator_levels(case)],
                   integrator_figures),
    "hold": (HOLD_LEVELS, hold_figures),
    "noise": (["comp_tint_ns"], noise_figures),
    "tracking": ([], tracking_figures),
}
DATA_BLOCKS = ("noise", "tracking")


def deck_text(name, header, netlist):
    steps = dac_steps_deck() if name == "dac" else ""
    return (f"blocks {name}: {TITLES[name]}\n"
            f".include {Path(header).resolve()}\n"
            f".include {Path(netlist).resolve()}\n"
            f".include {ROOT / 'benches' / f'model_{name}.inc'}\n"
            f"{steps}.end\n")


def simulate(name, folder, header, netlist):
    """Run one block's deck in folder; returns its log's text and the run time in s."""
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(deck_text(name, header, netlist))
    start = time.monotonic()
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    text = log.read_text()
    if code != 0:
        raise BlockError(f"{name}: ngspice exited with {code}; see {log}")
    errors = log_errors(text)
    if errors:
        raise BlockError(f"{name}: {errors[0]}; see {log}")
    return text, seconds


def block_figures(name, folder):
    levels, figures = PARSERS[name]
    values = read_figures(folder / f"model_{name}.log", levels)
    return figures(values, folder) if name in DATA_BLOCKS else figures(values)


def run(names, folder, header, netlist, jobs=JOBS, times=None):
    """Run the named blocks, at most jobs ngspice at once, and return every figure.

    Any failed simulation, missing figure or garbled value raises. times, if given,
    receives each block's run time in seconds.
    """
    unknown = [name for name in names if name not in BLOCKS]
    if unknown or not names:
        raise BlockError(f"no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(simulate, name, folder, header, netlist) for name in names}
        failures = []
        for name, done in runs.items():
            try:
                _, seconds = done.result()
                if times is not None:
                    times[name] = seconds
            except (BlockError, OSError) as problem:
                failures.append(str(problem))
    if failures:
        raise BlockError("; ".join(failures))
    figures = {}
    for name in names:
        try:
            figures.update(block_figures(name, folder))
        except (FigureError, WaveformError, OSError) as problem:
            raise BlockError(f"{name}: {problem}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
    return figures


def main(argv):
    names = argv[1:] or list(BLOCKS)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as problem:
        print(f"blocks: {problem} is not set", file=sys.stderr)
        return 2
    times = {}
    try:
        figures = run(names, folder, header, netlist, times=times)
    except BlockError as problem:
        print(f"blocks: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    for name, seconds in times.items():
        print(f"blocks: {name} ran in {seconds:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
