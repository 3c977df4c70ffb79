#!/usr/bin/env python3
# ============================================================================
# plot_curves.py     datasheet curves from signoff run folders
# ============================================================================
"""Draw one datasheet curve from the wrdata files of signoff sim runs.

A run folder is the --out of one `signoff sim` of one bench; its cases sit in
RUN/spec/BENCH/CASE, one for each corner and --at point.
"""

import argparse
import csv
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import measure
from measure import MeasureError

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Figure style
# ----------------------------------------------------------------------------

SIZE   = (6.4, 4.0)
DPI    = 100
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND   = 1e-3

plt.rcParams.update({
    "font.size":        9,
    "axes.titlesize":   10,
    "axes.labelsize":   9,
    "legend.fontsize":  8,
    "xtick.labelsize":  8,
    "ytick.labelsize":  8,
    "axes.grid":        True,
    "grid.linewidth":   0.4,
    "grid.alpha":       0.5,
    "lines.linewidth":  1.2,
})


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

class Case:
    """One simulated case of a bench in a run folder: its corner, --at point and files."""

    def __init__(self, run, bench, folder, where):
        self.run = run
        self.bench = bench
        self.folder = folder
        self.where = where
        self.corner = where.split()[0]
        self.point = dict(word.split("=", 1) for word in where.split()[1:])
        self.vdd = deck_parameter(folder / "run.sp", "vdd")
        self.netlist = netlist_of(folder / "cells.spice")

    def read(self, name, needed, analysis):
        return measure.read_wrdata(self.folder / name, needed, analysis)


def deck_parameter(deck, name):
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    found = {float(value) for value in
             re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE)}
    if len(found) != 1:
        raise MeasureError(f"{deck}: .param {name} is set to {len(found)} values, expected one")
    return found.pop()


def netlist_of(cells):
    """How the OTA was simulated, from the heading signoff gives each cell in cells.spice."""
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    text = cells.read_text()
    if re.search(r"^\* unamux_ota, extracted", text, re.MULTILINE):
        return "OTA extracted from its layout, other blocks schematic"
    if re.search(r"^\.subckt unamux_ota\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    return "no OTA"


def run_cases(run, bench):
    """Every case of bench in a run folder, labelled by the 'where' column of its values.csv."""
    run = Path(run)
    base = run / "spec" / bench
    values = run / "spec" / "values.csv"
    if not base.is_dir():
        raise MeasureError(f"{base}: no such folder (not a run of {bench})")
    if not values.is_file():
        raise MeasureError(f"{values}: no such file")
    with values.open(newline="") as handle:
        places = {row["where"] for row in csv.DictReader(handle)}
    folders = {re.sub(r"[ =]", "_", where): where for where in places}
    cases = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        if folder.name not in folders:
            raise MeasureError(f"{folder}: no row of {values} names this case")
        cases.append(Case(run, bench, folder, folders[folder.name]))
    if not cases:
        raise MeasureError(f"{base}: no cases")
    return cases


def single_case(runs, bench):
    if len(runs) != 1:
        raise MeasureError(f"{len(runs)} run folders, expected one")
    run = runs[0]
    cases = run_cases(run, bench)
    if len(cases) != 1:
        raise MeasureError(f"{run}: {len(cases)} cases of {bench}, expected one")
    return cases[0]


def log_figure(case, name):
    """A figure that the deck echoed into run.log; missing or repeated fails."""
    log = case.folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of {name}, expected one")
    return float(found[0])


def run_name(run):
    path = Path(run).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def caption(figure, cases, extra=""):
    runs = list(dict.fromkeys(run_name(case.run) for case in cases))
    netlists = {case.netlist for case in cases}
    if len(netlists) != 1:
        raise MeasureError(f"the runs mix netlists: {'; '.join(sorted(netlists))}")
    text = f"{'Runs' if len(runs) > 1 else 'Run'} {', '.join(runs)}."
    netlist = f"{netlists.pop()}."
    text += f"\n{netlist}" if len(text) + len(netlist) > 130 else f" {netlist}"
    if extra:
        text += f"\n{extra}"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    print(f"{run_name(path)}: {size / 1024:.0f} kB")
    if size > 100 * 1024:
        raise MeasureError(f"{path}: {size} bytes, over 100 kB")


# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------

def plot_gain(runs, out, centre=0.6, nearest=0.1):
    cases = [single_case([run], "gain") for run in runs]
    figure, axes = plt.subplots(figsize=SIZE)
    for case in cases:
        columns = case.read("gain.dat", ("v(src)", "v(out)"), "dc")
        figures = measure.gain_figures(columns, case.vdd, centre, nearest)
        source, error = columns["v(src)"], columns["v(out)"] - columns["v(src)"]
        reference = float(np.interp(centre, source, error))
        away = np.abs(source - centre) >= nearest - 1e-9
        slope = (error[away] - reference) / (source[away] - centre) * 100
        below = source[away] < centre
        label = f"{case.corner}, worst {figures['error_pct']:.3f} %"
        axes.plot(source[away][below], slope[below], "o-", markersize=3, color=COLORS.get(case.corner), label=label)
        axes.plot(source[away][~below], slope[~below], "o-", markersize=3, color=COLORS.get(case.corner))
    axes.axvline(centre, color="0.4", linestyle=":", linewidth=1)
    axes.annotate("calibration point", (centre, 0.97), xycoords=("data", "axes fraction"),
                  ha="center", va="top", fontsize=7, color="0.3", backgroundcolor="white")
    axes.axhline(0, color="0.2", linewidth=0.6)
    axes.set_xlim(0.24, 0.91)
    axes.set_xlabel("Input voltage (V)")
    axes.set_ylabel("Gain error (%)")
    axes.set_title(f"Gain error against input, {', '.join(case.corner for case in cases)}")
    axes.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, cases, f"Slope of OUT - IN from the {centre} V point, 2 pF load. Limit 0.6 %.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def plot_settle(runs, out, margin=0.05e-6, window=4e-6):
    case = single_case(runs, "settle")
    columns = case.read("settle.dat", ("v(out)", "v(step)"), "tran")
    figures = measure.settle_figures(columns, case.vdd, BAND, margin)
    time, output, step = columns["time"], columns["v(out)"], columns["v(step)"]
    half = case.vdd / 2
    edges = sorted(measure.crossings(time, step, half) + measure.crossings(time, step, half, rising=False))

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.3]})
    whole.plot(time * 1e6, output, color="tab:blue")
    for edge in edges:
        whole.axvline(edge * 1e6, color="0.5", linestyle=":", linewidth=1)
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("OUT (V)")
    whole.set_title("Channel 0 (0.25 V) to 7 (0.9 V) and back")

    # each edge against the time since the switch, about its own final value
    for number, edge in enumerate(edges):
        stop = (edges[number + 1] if number + 1 < len(edges) else time[-1]) - margin
        final = measure.value_at(time, output, stop)
        span = (time >= edge) & (time <= edge + window)
        rising = step[np.searchsorted(time, edge + margin)] > half
        key = f"{'up' if rising else 'down'}{number}_us"
        label = f"{'0.25 to 0.9 V' if rising else '0.9 to 0.25 V'}, {figures[key]:.2f} us"
        line, = zoom.plot((time[span] - edge) * 1e6, (output[span] - final) * 1e3, label=label)
        zoom.axvline(figures[key], color=line.get_color(), linestyle="--", linewidth=1)
    zoom.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.15, label="1 mV band")
    zoom.set_ylim(-5, 5)
    zoom.set_xlim(0, window * 1e6)
    zoom.set_xlabel("Time after the switch (us)")
    zoom.set_ylabel("OUT - final value (mV)")
    zoom.set_title("Settling into 1 mV")
    zoom.legend(loc="upper right")
    figure.suptitle(f"Settling after a channel switch, {case.corner}", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, [case], f"20 kOhm sources, 2 pF load. Worst {figures['time_us']:.2f} us, limit 5 us.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def plot_loop(runs, out):
    cases = [case for run in runs for case in run_cases(run, "loop")]
    candidates = []
    for case in cases:
        for index, inputs in enumerate(measure.LOOP_INPUTS):
            columns = case.read(f"loop{index}", ("tre", "tim"), "ac")
            candidates.append((measure.loop_margin(columns), inputs, case, columns))
    margin, inputs, case, columns = min(candidates, key=lambda item: item[0]["pm_deg"])
    load = case.point.get("cload")
    load_text = f"{float(load) * 1e12:g} pF" if load else "2 pF"
    loads = sorted({float(item.point["cload"]) * 1e12 for item in cases if "cload" in item.point}) or [2.0]

    frequency = columns["time"]
    gain = columns["tre"] + 1j * columns["tim"]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = margin["ugf_mhz"] * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:red")
    upper.axhline(0, color="0.2", linewidth=0.6)
    upper.axvline(crossing, color="0.5", linestyle=":", linewidth=1)
    upper.set_ylabel("Loop gain (dB)")
    upper.set_title(f"Loop gain of the buffer, {case.corner}, {load_text}, input {inputs:g} V")
    upper.annotate(f"{margin['gain_db']:.1f} dB at {frequency[0]:g} Hz", (0.02, 0.08), xycoords="axes fraction",
                   fontsize=8)
    lower.semilogx(frequency, phase, color="tab:red")
    lower.axhline(-180, color="0.2", linewidth=0.6)
    lower.axvline(crossing, color="0.5", linestyle=":", linewidth=1)
    lower.plot([crossing], [margin["pm_deg"] - 180], "o", color="black", markersize=4)
    lower.annotate(f"PM {margin['pm_deg']:.1f} deg at {margin['ugf_mhz']:.2f} MHz",
                   (crossing, margin["pm_deg"] - 180), xytext=(-8, -16), textcoords="offset points",
                   ha="right", fontsize=8)
    lower.set_ylim(-270, 30)
    lower.set_yticks(range(-270, 31, 90))
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.set_xlim(frequency[0], frequency[-1])
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, cases, f"Worst phase margin of {len(candidates)} cases "
            f"({', '.join(f'{value:g}' for value in loads)} pF, inputs "
            f"{', '.join(f'{value:g}' for value in measure.LOOP_INPUTS)} V). Limit 50 deg.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_FILE = "noise.dat"


def plot_noise(runs, out):
    cases = [single_case([run], "noise") for run in runs]
    figure, axes = plt.subplots(figsize=SIZE)
    for case in cases:
        columns = case.read(NOISE_FILE, ("onoise_spectrum",), "ac")
        if np.any(columns["time"] <= 0) or np.any(columns["onoise_spectrum"] <= 0):
            raise MeasureError(f"{case.folder / NOISE_FILE}: a frequency or density is not positive")
        total = log_figure(case, "out_uvrms")
        axes.loglog(columns["time"], columns["onoise_spectrum"] * 1e9, color=COLORS.get(case.corner),
                    label=f"{case.corner}, {total:.1f} uVrms from 10 Hz to 100 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.set_title(f"Output noise density, {', '.join(case.corner for case in cases)}")
    axes.grid(True, which="minor", linewidth=0.3, alpha=0.3)
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.legend(loc="best")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, cases, "Sources noiseless, 2 pF load, from .noise. Limit 80 uVrms.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def plot_channel(runs, out, glitch=0.1e-6):
    case = single_case(runs, "channel")
    needed = ("v(en)", "v(ready)", "v(out)", "i(vdd)", "v(sel0)", "v(sel1)", "v(sel2)",
              *(f"v(src{index})" for index in range(8)))
    columns = case.read("channel.dat", needed, "tran")
    figures = measure.channel_figures(columns, case.vdd)
    time = columns["time"]
    micro = time * 1e6
    half = case.vdd / 2
    enable = measure.first_crossing(time, columns["v(en)"], half)
    ready = measure.first_crossing(time, columns["v(ready)"], half, after=enable)
    code = measure.channel_code(columns, half)
    selected = np.choose(code, [columns[f"v(src{index})"] for index in range(8)])

    # SEL bits pass through their buffers a little apart, so blank the codes
    # that last only between two edges
    changes = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1, [len(code)]))
    for start, stop in zip(changes[:-1], changes[1:]):
        if time[stop - 1] - time[start] < glitch:
            selected[start:stop] = np.nan

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2.6, 1]})
    upper.plot(micro, columns["v(out)"], color="tab:blue", label="OUT")
    upper.plot(micro, selected, color="black", linestyle="--", linewidth=0.9, label="selected input")
    for axes in (upper, lower):
        axes.axvspan(enable * 1e6, ready * 1e6, color="tab:orange", alpha=0.12)
    upper.annotate("calibration on 0.6 V", ((enable + ready) / 2 * 1e6, 1.0), xycoords=("data", "axes fraction"),
                   xytext=(0, -4), textcoords="offset points", ha="center", va="top", fontsize=8)
    upper.set_ylim(-0.05, case.vdd + 0.1)
    upper.set_ylabel("Voltage (V)")
    upper.set_title(f"Enable, calibration and channel stepping, {case.corner}")
    upper.legend(loc="lower right", ncols=2)
    lower.plot(micro, columns["v(en)"], color="tab:green", label="EN")
    lower.plot(micro, columns["v(ready)"], color="tab:purple", label="READY")
    lower.set_ylim(-0.15, case.vdd + 0.3)
    lower.set_ylabel("Logic (V)")
    lower.set_xlabel("Time (us)")
    lower.set_xlim(micro[0], micro[-1])
    lower.legend(loc="center right", ncols=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, [case], f"EN to READY {figures['ready_us']:.1f} us, worst abs(OUT - IN) after READY "
            f"{figures['error_mv']:.3f} mV. 2 pF load.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Calibration yield
# ----------------------------------------------------------------------------

RESIDUAL_FILE = "residual.dat"


def read_residuals(folder, draws=1000):
    """Codes and offsets after calibration of the model's draws; a short or garbled file fails."""
    path = folder / RESIDUAL_FILE
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (draws, 2) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, expected {draws} of 2")
    return table[:, 0].astype(int), table[:, 1]


def plot_yield(runs, out, limit_mv=1.0):
    figure, axes = plt.subplots(figsize=SIZE)
    cases = []
    bins = np.linspace(-limit_mv * 1.2, limit_mv * 1.2, 49)
    for run in runs:
        base = Path(run) / "spec" / "model"
        folders = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
        if not folders:
            raise MeasureError(f"{base}: no cases of the model")
        for folder in folders:
            _, residual = read_residuals(folder)
            corner = folder.name
            share = 100 * np.mean(np.abs(residual) <= limit_mv)
            axes.hist(residual, bins=bins, histtype="step", color=COLORS.get(corner), linewidth=1.3,
                      label=f"{corner}, {share:.1f} % within {limit_mv:g} mV, worst {np.max(np.abs(residual)):.2f} mV")
            cases.append(SimpleNamespace(run=run, netlist=netlist_of(folder / "cells.spice")))
    for edge in (-limit_mv, limit_mv):
        axes.axvline(edge, color="0.3", linestyle="--", linewidth=0.9)
    axes.set_xlabel("Offset after calibration at 0.6 V (mV)")
    axes.set_ylabel("Draws")
    axes.set_title(f"Calibration yield over 1000 mismatch draws, model")
    axes.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    caption(figure, cases, "Model fitted from its own block runs at each corner, 7-bit search with the half-LSB cell.")
    save(figure, out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

CURVES = {
    "gain":    (plot_gain,    "gain error against input, one run a corner"),
    "settle":  (plot_settle,  "OUT after a channel switch, one run"),
    "loop":    (plot_loop,    "loop gain and phase of the worst case"),
    "noise":   (plot_noise,   "output noise density, one run a corner"),
    "channel": (plot_channel, "OUT, EN and READY through calibration, one run"),
    "yield":   (plot_yield,   "model's offset after calibration over its draws, model runs"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="curve", required=True)
    for name, (_, text) in CURVES.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("runs", nargs="+", type=Path, help="signoff sim run folders (--out)")
        command.add_argument("--out", type=Path, required=True, help="PNG to write")
    arguments = parser.parse_args(argv)

    function, _ = CURVES[arguments.curve]
    try:
        function(arguments.runs, arguments.out)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"plot_curves {arguments.curve}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
