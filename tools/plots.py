"""Datasheet plots from the run folders of a sign-off run of the core (build/signoff/nevka/spec by default).

Writes doc/transfer_dnl.png, doc/trim_step.png, doc/aperture_shift.png and doc/spectrum.png, which are committed.
Run as PYTHONPATH=. python3 tools/plots.py [SPEC [OUT]]; it needs matplotlib.
"""

import csv
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

import model
from model import converter, evaluation, spectrum

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LSB = 0.025
SIZE = (6.4, 3.6)


def table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def run_folder(spec, bench, corner, sample=None):
    folder = spec / bench / (f"{corner}_sample_{sample}" if sample else corner)
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")
    return folder


def transfer_dnl(spec, out):
    trim = table(run_folder(spec, "trim", "tt", 1) / "trim.csv")
    levels = trim["trimmed_v"]
    widths = np.diff(levels) / LSB
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=False)
    codes = np.arange(32)
    edges = np.concatenate([[levels[0] - LSB], levels, [levels[-1] + LSB]])
    upper.step(edges, np.concatenate([codes, [31]]), where="post", color="tab:blue", label="trimmed levels")
    ideal = 0.8 + np.arange(1, 32) * LSB
    upper.step(np.concatenate([[ideal[0] - LSB], ideal, [ideal[-1] + LSB]]), np.concatenate([codes, [31]]), where="post",
               color="grey", linestyle=":", label="ideal")
    upper.set_xlabel("input (V)")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    lower.bar(np.arange(1, 31), widths - 1, color="tab:blue")
    lower.axhline(0.5, color="grey", linestyle=":")
    lower.axhline(-0.5, color="grey", linestyle=":")
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    lower.set_ylim(-0.6, 0.6)
    figure.tight_layout()
    figure.savefig(out / "transfer_dnl.png", dpi=100)


def trim_step(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        trim = table(run_folder(spec, "trim", corner, 1) / "trim.csv")
        mean = (trim["level127_v"] - trim["level0_v"]) / 127
        carry = trim["level64_v"] - trim["level63_v"]
        axes.plot(trim["position"], 1e3 * mean, color=COLOURS[corner], label=f"{corner}, mean")
        axes.plot(trim["position"], 1e3 * carry, color=COLOURS[corner], linestyle="--", label=f"{corner}, 63 to 64")
    axes.axhline(2.5, color="grey", linestyle=":")
    axes.set_xlabel("position")
    axes.set_ylabel("trim step (mV)")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "trim_step.png", dpi=100)


def aperture_shift(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        convert = table(run_folder(spec, "convert", corner) / "convert.csv")
        left.plot(convert["position"], convert["aperture_delay_ps"], color=COLOURS[corner], label=corner)
        right.plot(convert["position"], convert["shift_mv"], color=COLOURS[corner], label=corner)
    left.set_xlabel("position")
    left.set_ylabel("aperture delay (ps)")
    right.set_xlabel("position")
    right.set_ylabel("shift, test mode to conversion (mV)")
    left.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "aperture_shift.png", dpi=100)


def spectrum_plot(spec, out):
    parameters = model.load(run_folder(spec, "model", "tt", 1) / "parameters.json")
    result = model.figures(parameters)
    median = int(np.argsort(result.sndr_draws)[len(result.sndr_draws) // 2]) + 1
    tone = converter.coherent_tone(parameters, evaluation.SAMPLES, evaluation.PERIODS)
    _, _, output = evaluation.draw(parameters, median, tone, evaluation.SAMPLES)
    bins = spectrum.power(output - np.mean(output))
    frequency = np.arange(bins.size) * parameters.fclk / evaluation.SAMPLES
    relative = 10 * np.log10(np.maximum(bins, 1e-30) / bins[evaluation.PERIODS])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e6, relative, color="tab:blue", linewidth=0.6)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"model, tt sample 1, draw {median}: SNDR {spectrum.sndr(output, evaluation.PERIODS):.2f} dB, "
                   f"SFDR {spectrum.sfdr(output, evaluation.PERIODS):.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=100)


def main(spec="build/signoff/nevka/spec", out="doc"):
    spec, out = Path(spec), Path(out)
    for plot in (transfer_dnl, trim_step, aperture_shift, spectrum_plot):
        plot(spec, out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
