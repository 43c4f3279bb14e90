#!/usr/bin/env python3
"""Datasheet curves from the bench logs of a signoff run and the model's records.

    python3 doc/plots.py --calib SPEC --drift SPEC --model build/model --source "..."
"""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
AMBIENT = {"m40": -40.0, "p0": 0.0, "p27": 27.0, "p60": 60.0, "p95": 95.0, "p125": 125.0}


class PlotError(RuntimeError):
    pass


def figures(log):
    """Every "name = number" line that a command bench printed."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def samples(run, bench, corner="tt"):
    folders = sorted((run / bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch samples of {bench} in {run}")
    return [figures(folder / "command.log") for folder in folders]


def model_table(model, corner, name):
    path = model / corner / name
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make model-records-corners")
    return np.loadtxt(path, delimiter=",", comments="#")


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)


def transfer(model, source):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for corner in CORNERS:
        table = model_table(model, corner, "transfer.csv")
        axis.plot(table[:, 0], table[:, 1], label=corner)
    axis.set_xlabel("temperature difference (°C)")
    axis.set_ylabel("vout - vmid at the calibrated code (mV)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, "datasheet_transfer.png", f"model, parameters from block runs on the extracted hv_core, hv_comp and hv_bias; {source}")


def residual(run, model, source):
    table = model_table(model, "tt", "residual.csv")
    runs = samples(run, "calib")
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.plot(table[:, 0], np.abs(table[:, 5]), color="0.6", lw=0.8, label="model, tt, dense sweep")
    axis.plot([r["offset_untrimmed_c"] for r in runs], [r["residual_c"] for r in runs], "o",
              ms=4, label=f"whole circuit, {len(runs)} mismatch samples")
    axis.plot([r["offset_untrimmed_fd_c"] for r in runs], [r["residual_fd_c"] for r in runs], "^",
              ms=4, mfc="none", label="the same, differential mode")
    axis.axhline(0.3, color="tab:red", lw=0.8, ls="--", label="limit")
    axis.set_xlabel("offset before trim (°C)")
    axis.set_ylabel("residual offset (°C)")
    axis.set_ylim(0, 0.35)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, "datasheet_residual.png", f"samples: extracted hv_core, hv_comp and hv_bias, tt; {source}")


def drift(run, source):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for index, found in enumerate(samples(run, "drift")):
        temps = sorted(AMBIENT.values())
        axis.plot(temps, [found[f"offset_c_at_{key}"] for key in AMBIENT], color="0.75", lw=0.7,
                  label="mismatch samples, tt" if index == 0 else None)
    for corner in CORNERS:
        found = figures(run / "drift" / corner / "command.log")
        temps = list(AMBIENT.values())
        line, = axis.plot(temps, [found[f"offset_c_at_{key}"] for key in AMBIENT], "o-", ms=3, label=corner)
        axis.plot(temps, [found[f"offset_fd_c_at_{key}"] for key in AMBIENT], "^--",
                  ms=3, color=line.get_color(), label=f"{corner}, differential")
    axis.set_xlabel("ambient temperature (°C)")
    axis.set_ylabel("held-code offset (°C)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "datasheet_drift.png", f"calibrated at 27 °C, code held; extracted hv_core, hv_comp and hv_bias; {source}")


def noise(model, source):
    table = model_table(model, "tt", "noise_spectrum.csv")
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.loglog(table[:, 0], 1e3 * table[:, 2])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (m°C/√Hz)")
    axis.grid(alpha=0.3, which="both")
    save(figure, "datasheet_noise.png", f".noise at tt on the extracted hv_core, hv_comp and hv_bias, referred to the input; {source}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calib", type=pathlib.Path, required=True, help="spec folder that holds calib/")
    parser.add_argument("--drift", type=pathlib.Path, required=True, help="spec folder that holds drift/")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="folder of make model-records-corners")
    parser.add_argument("--source", required=True, help="the runs that made the data, for the captions")
    args = parser.parse_args()
    transfer(args.model, args.source)
    residual(args.calib, args.model, args.source)
    drift(args.drift, args.source)
    noise(args.model, args.source)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
