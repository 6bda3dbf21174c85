# Generates the datasheet's curves (doc/*.png) from named runs of the model and power
# benches; the model's 200 draws are drawn again from the block figures that the run
# printed, with the bench's seed:
#   PYTHONPATH=. python3 doc/plots.py --model RUN --hot RUN --power RUN (make plots)
# RUN is a run folder of signoff (build/signoff/NAME/spec/BENCH/CORNER).
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from thusar import linearity, model
from thusar.logfile import read_figures

FIGURE_SIZE = (6.4, 3.6)
DPI = 110
POWER_PARTS = [("core_uw", "core"), ("ref_uw", "reference"), ("logic_uw", "conversion logic"),
               ("held_uw", "held logic")]


def header_value(header, pattern):
    match = re.search(pattern, header.read_text(), flags=re.MULTILINE)
    if not match:
        raise SystemExit(f"{header}: no match for {pattern}")
    return float(match.group(1))


def parameters_of(run):
    figures = read_figures(run / "command.log", model.ALL_FIGURES)
    header = run / "header.spice"
    temp = header_value(header, r"^\.temp\s+(\S+)")
    vref = header_value(header, r"^\.param vref=(\S+)")
    return model.Parameters.from_figures(figures, temp, model.cap_scale_of(header), vref)


def typical(parts):
    """The draw whose calibrated INL is the median of the draws."""
    order = sorted(range(len(parts)), key=lambda index: np.max(np.abs(parts[index].inl_cal)))
    return parts[order[len(order) // 2]]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / name, dpi=DPI)
    plt.close(figure)


def linearity_curves(part, label):
    """DNL as the change of INL from one transition to the next, so that raw and
    calibrated read alike."""
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for inl, name in ((part.inl_raw, "raw"), (part.inl_cal, "calibrated")):
        codes = model.FIRST_CODE + np.arange(len(inl))
        axes[0].plot(codes[1:], np.diff(inl), lw=0.6, label=name)
        axes[1].plot(codes, inl, lw=0.6, label=name)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"INL and DNL at transition levels, median draw, {label}", fontsize=9)
    save(figure, "inl_dnl.png")


def inl_distribution(summary, parts, label):
    raw = [np.max(np.abs(part.inl_raw)) for part in parts]
    calibrated = [np.max(np.abs(part.inl_cal)) for part in parts]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    bins = np.linspace(0, max(raw + calibrated) * 1.05, 40)
    axis.hist(raw, bins=bins, alpha=0.6, label="raw")
    axis.hist(calibrated, bins=bins, alpha=0.6, label="calibrated")
    axis.axvline(1.0, color="k", lw=0.8, ls="--")
    axis.axvline(summary.figures["inl_cal_p95_lsb"], color="C1", lw=0.8)
    axis.set_xlabel("largest |INL| of a draw (LSB, transition levels)")
    axis.set_ylabel("draws of 200")
    axis.set_title(f"INL over 200 seeded mismatch draws, {label}", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "inl_draws.png")


def estimate_curves(part, share, label):
    estimate = linearity.from_counts(part.msb_counts, part.lsb_counts, part.bridge_count, share)
    true = linearity.dnl_inl(list(part.levels))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(np.arange(1, 1024), true.inl, lw=0.6, label="true")
    axis.plot(np.arange(1, 1024), estimate.inl, lw=0.6, label="from the eleven counts")
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"Self-test estimate against the true INL, median draw, {label}", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "self_test.png")


def spectrum(part, label):
    samples = part.extra["sine"]
    window = np.blackman(len(samples))
    power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
    power_db = 10 * np.log10(power / np.max(power) + 1e-20)
    frequency = np.arange(len(power)) / len(samples)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency * 1e3, power_db, lw=0.6)
    axis.set_xlabel("frequency (kHz at 1 MS/s)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Calibrated output, sine near Nyquist, {label}: SNDR {part.sndr_db:.1f} dB", fontsize=9)
    save(figure, "spectrum.png")


def power_bars(run, label):
    figures = read_figures(run / "command.log", [name for name, _ in POWER_PARTS] + ["conv_uw"])
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    names = [title for _, title in POWER_PARTS]
    values = [figures[name] for name, _ in POWER_PARTS]
    axis.barh(names, values)
    for place, value in enumerate(values):
        axis.text(value, place, f" {value:.1f}", va="center", fontsize=8)
    axis.set_xlabel("uW")
    axis.set_title(f"Conversion power at 1 MS/s, {label}: {figures['conv_uw']:.1f} uW", fontsize=9)
    save(figure, "power.png")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, required=True)
    parser.add_argument("--hot", type=Path, required=True)
    parser.add_argument("--power", type=Path, required=True)
    parser.add_argument("--label", default="")
    options = parser.parse_args(argv[1:])

    parameters = parameters_of(options.model)
    summary = model.evaluate(parameters, keep_parts=True)
    part = typical(summary.parts)
    label = f"model, {options.model.name} {options.label}".strip()
    linearity_curves(part, label)
    inl_distribution(summary, summary.parts, label)
    estimate_curves(part, parameters.bridge_share, label)

    hot = model.evaluate(parameters_of(options.hot), keep_parts=True)
    worst = sorted(hot.parts, key=lambda entry: entry.sndr_db)[len(hot.parts) // 20]
    spectrum(worst, f"model, {options.hot.name} at 125 C, 5th percentile draw")
    power_bars(options.power, f"transistors, {options.power.name} {options.label}".strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
