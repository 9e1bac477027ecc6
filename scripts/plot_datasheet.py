#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from signoff run folders
# ---------------------------------------------------------------------------
# Needs matplotlib (pip install matplotlib). Each plot reads only what a run
# left: values.csv and the data files that the wakeup and loops benches write
# beside their logs, and the function bench's printed figures for the Rs
# sweep. A missing or unreadable input stops the script with an error.

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_n40C_1v62", "ff_105C_1v98"]
LABELS = {"tt_27C_1v80": "tt, 27 C, 1.80 V",
          "ss_n40C_1v62": "ss, -40 C, 1.62 V",
          "ff_105C_1v98": "ff, 105 C, 1.98 V"}
RF_OVER_RDEG = 50.0
SENSOR_TOP = 51e3
EXCITATION_VPP = 15e-3
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def ideal_gain(code):
    return 2 * RF_OVER_RDEG * code / 8


def read_values(path):
    if not path.is_file():
        raise PlotError(f"no values file {path}")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError) as error:
                raise PlotError(f"unreadable row in {path}: {row}") from error
    return values


def read_columns(path, count):
    """wrdata's file: each vector as a pair of columns, scale then value."""
    if not path.is_file():
        raise PlotError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: not numbers") from error
        if len(fields) != 2 * count:
            raise PlotError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        rows.append(fields)
    if len(rows) < 2:
        raise PlotError(f"{path}: too few points")
    scale = [row[0] for row in rows]
    return scale, [[row[2 * k + 1] for row in rows] for k in range(count)]


def read_figures(log):
    if not log.is_file():
        raise PlotError(f"no log {log}")
    figures = {}
    for line in log.read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_gain(values, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    codes = list(range(1, 8))
    top.plot(codes, [20 * math.log10(ideal_gain(n)) for n in codes], "k-", lw=1,
             label="2 (Rf/Rdeg) n/8")
    for corner, marker in zip(CORNERS, "osd"):
        errors = []
        for code in codes:
            key = (f"gain_code{code}", corner)
            if key not in values:
                raise PlotError(f"no gain_code{code} at {corner} in values")
            errors.append(values[key])
        top.plot(codes, [20 * math.log10(ideal_gain(n)) + e for n, e in zip(codes, errors)],
                 marker, ms=5, fillstyle="none", label=LABELS[corner])
        bottom.plot(codes, errors, marker + "-", ms=5, fillstyle="none", lw=0.8)
    for limit in (-1, 1):
        bottom.axhline(limit, color="r", lw=0.8, ls="--")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("error (dB)")
    bottom.set_xlabel("gain code n")
    bottom.set_ylim(-1.2, 1.2)
    bottom.grid(alpha=0.3)
    top.set_title(f"Gain against code ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_rs(runs, out, source):
    points = []
    for folder in runs:
        logs = sorted(folder.glob("spec/function/*/run.log"))
        if len(logs) != 1:
            raise PlotError(f"{folder}: {len(logs)} function logs, expected one")
        figures = read_figures(logs[0])
        match = re.search(r"rs_(\d+(?:\.\d+)?)k", str(folder))
        if not match:
            raise PlotError(f"no Rs in folder name {folder}")
        if "demodulated_mv" not in figures:
            raise PlotError(f"no demodulated_mv in {logs[0]}")
        points.append((float(match.group(1)), figures["demodulated_mv"]))
    if len(points) < 3:
        raise PlotError("the Rs plot needs at least three runs")
    points.sort()
    sweep = [points[0][0] + (points[-1][0] - points[0][0]) * k / 100 for k in range(101)]
    ideal = [1e3 * 87.5 * 2 / math.pi * EXCITATION_VPP / 2 * r / (r + SENSOR_TOP / 1e3)
             for r in sweep]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(sweep, ideal, "k-", lw=1, label="87.5 (2/pi) Vpin, ideal divider")
    axis.plot([p[0] for p in points], [p[1] for p in points], "o", fillstyle="none",
              label="macro, code 7")
    axis.set_xlabel("Rs (kOhm)")
    axis.set_ylabel("demodulated output (mV)")
    axis.set_title(f"Output against sensor resistance ({source})", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_wakeup(data, out, source):
    time, (common_mode, ready, cm_en, pd) = read_columns(data, 4)
    threshold = max(pd) / 2
    start = None
    for k in range(1, len(time)):
        if pd[k - 1] >= threshold > pd[k]:
            start = time[k]
            break
    if start is None:
        raise PlotError(f"{data}: pd never falls")
    micro = [1e6 * (t - start) for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(micro, [1e3 * v for v in common_mode], lw=1)
    for limit in (-10, 10):
        top.axhline(limit, color="r", lw=0.8, ls="--")
    top.set_ylabel("output CM - VDD/2 (mV)")
    top.set_ylim(-60, 60)
    top.grid(alpha=0.3)
    bottom.plot(micro, pd, label="pd", lw=1)
    bottom.plot(micro, cm_en, label="cm_en", lw=1)
    bottom.plot(micro, ready, label="ready", lw=1)
    bottom.axvline(20, color="r", lw=0.8, ls="--")
    bottom.set_ylabel("level (V)")
    bottom.set_xlabel("time from pd falling (us)")
    bottom.set_xlim(-2, 40)
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title(f"Wake-up from power-down ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def unwrapped_at_crossing(gain_db, phase):
    """The phase moved by whole turns so that it lies in (-360, 0] where the
    loop gain last crosses 0 dB, as its margin is read."""
    crossing = None
    for k in range(1, len(gain_db)):
        if gain_db[k - 1] >= 0 > gain_db[k]:
            crossing = k
    if crossing is None:
        raise PlotError("a loop gain never crosses 0 dB")
    turns = math.ceil(phase[crossing] / 360)
    return [p - 360 * turns for p in phase]


def plot_loops(data_by_corner, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for (corner, data), colour in zip(data_by_corner.items(), ["C0", "C1", "C2"]):
        frequency, (dm_db, dm_phase, cm_db, cm_phase) = read_columns(data, 4)
        top.semilogx(frequency, dm_db, colour, lw=1, label=f"differential, {LABELS[corner]}")
        top.semilogx(frequency, cm_db, colour, lw=1, ls="--",
                     label=f"common mode, {LABELS[corner]}")
        bottom.semilogx(frequency, unwrapped_at_crossing(dm_db, dm_phase), colour, lw=1)
        bottom.semilogx(frequency, unwrapped_at_crossing(cm_db, cm_phase), colour, lw=1, ls="--")
    top.axhline(0, color="k", lw=0.6)
    bottom.axhline(-180 + 55, color="r", lw=0.8, ls="--")
    bottom.set_ylim(-400, 0)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-40, 120)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3)
    top.set_title(f"TIA loop gains at code 7 ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", type=Path, required=True,
                        help="signoff's spec folder of a whole run (values.csv, bench folders)")
    parser.add_argument("--rs-runs", type=Path, nargs="*", default=[],
                        help="signoff sim --out folders of the function bench, named rs_<kOhm>k")
    parser.add_argument("--source", default="extracted core", help="words for the titles")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    try:
        values = read_values(args.spec / "values.csv")
        plot_gain(values, args.out / "gain_vs_code.png", args.source)
        plot_wakeup(args.spec / "wakeup" / "ss_n40C_1v62" / "wakeup_start1.dat",
                    args.out / "wakeup.png", f"{args.source}, ss, -40 C, 1.62 V")
        plot_loops({corner: args.spec / "loops" / corner / "loops_code7.dat" for corner in CORNERS},
                   args.out / "loop_gains.png", args.source)
        if args.rs_runs:
            plot_rs(args.rs_runs, args.out / "output_vs_rs.png", f"{args.source}, tt")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
