"""Plots of the datasheet from a sign-off run's own output (python3 -m kaowake.datasheet_plots)."""

import argparse
import csv
import json
import sys
from dataclasses import fields, replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kaowake import model, model_bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEVELS_DBM = (-64, -61, -58, -50)
COLOUR = {"tt": "k", "ss_hot": "r", "ss_cold": "b", "ff_cold": "g"}


class PlotError(RuntimeError):
    """A figure that a plot needs is missing from the run."""


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not rows or "row" not in rows[0]:
        raise PlotError(f"{path} holds no figures")
    return rows


def row_values(rows, name):
    found = [(row["where"], float(row["value"])) for row in rows if row["row"] == name]
    if not found:
        raise PlotError(f"the run has no figure of row {name}")
    return found


def read_models(folders):
    """model.json of each corner, found under the given run folders."""
    records = {}
    for folder in folders:
        for path in Path(folder).glob("**/model/*/model.json"):
            records[path.parent.name] = json.loads(path.read_text())
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise PlotError(f"no model record at {', '.join(missing)}")
    return records


def blocks_of(record):
    values = record["blocks"]
    names = {field.name for field in fields(model.Blocks)}
    if set(values) != names:
        raise PlotError("a model record has other block figures than the model")
    values = dict(values, pulse=tuple(tuple(pulse) for pulse in values["pulse"]))
    return model.Blocks(**values)


def save(figure, axes, path, which="both"):
    axes.grid(True, which=which, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def detector_plot(records, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    levels = np.linspace(-66, -48, 50)
    for corner in CORNERS:
        record = records[corner]
        blocks = blocks_of(record)
        measured = [record["levels"][f"det{-level}_mv"] for level in LEVELS_DBM]
        axes.semilogy(LEVELS_DBM, measured, "o", color=COLOUR[corner], label=f"{corner}, transistors")
        axes.semilogy(levels, [1e3 * model.detector_output(blocks, level) for level in levels], color=COLOUR[corner],
                      linewidth=0.8)
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input level at the antenna (dBm)")
    axes.set_ylabel("detector output A - B (mV)")
    axes.set_title("Detector output; lines: model, fitted at -64 to -58 dBm", fontsize=9)
    save(figure, axes, out / "detector_output.png")


def miss_plot(records, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    levels = np.linspace(-72, -46, 53)
    budget = model_bench.NOISE_BUDGET
    for corner in CORNERS:
        blocks = blocks_of(records[corner])
        rates = [max(model.miss_rate(blocks, level), 1e-12) for level in levels]
        axes.semilogy(levels, rates, color=COLOUR[corner], label=corner)
        quiet = replace(blocks, noise=budget, frozen=budget)
        rates = [max(model.miss_rate(quiet, level), 1e-12) for level in levels]
        axes.semilogy(levels, rates, color=COLOUR[corner], linestyle="--", linewidth=0.8)
    axes.axhline(1e-3, color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(-58, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(1e-12, 1.5)
    axes.set_xlabel("input level at the antenna (dBm)")
    axes.set_ylabel("missed wakes per word")
    axes.set_title("Model; dashed: noise and frozen noise at their 40 uV budgets", fontsize=9)
    save(figure, axes, out / "miss_rate.png")


def attenuation_plot(rows, out):
    found = dict(row_values(rows, "attenuation"))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no attenuation at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    axes.axhspan(38.5, 41.5, color="0.9", label="limits")
    axes.plot(range(len(CORNERS)), [found[corner] for corner in CORNERS], "ko")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(38, 42)
    axes.set_ylabel("attenuation at 400 MHz (dB)")
    axes.set_title("Test attenuator", fontsize=9)
    save(figure, axes, out / "attenuation.png", which="major")


def load_error_plot(rows, out):
    samples = [value for where, value in row_values(rows, "load_error_mismatch")]
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    axes.hist(samples, bins=min(10, max(3, len(samples) // 2)), color="0.6", edgecolor="k")
    axes.set_xlabel("load error (%)")
    axes.set_ylabel("mismatch samples")
    axes.set_title(f"Tuned load against V*R1/VREF, {len(samples)} samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "load_error.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of the whole sign-off run")
    parser.add_argument("--model", nargs="+", required=True, help="run folders that hold the model's records")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        rows = read_values(args.values)
        records = read_models(args.model)
        detector_plot(records, out)
        miss_plot(records, out)
        attenuation_plot(rows, out)
        load_error_plot(rows, out)
    except (PlotError, KeyError, ValueError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
