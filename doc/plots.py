# ============================================================================
# plots.py                  datasheet plots from the sign-off runs
# ============================================================================

import argparse
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

# measurement data files, read as the measurement scripts read them
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import data  # noqa: E402

CORNER      = "tt"
COLOURS     = 64
WIDTH_IN    = 6.4
HEIGHT_IN   = 4.0
DPI         = 100
THD_LEVEL   = -40.0

SETTINGS = [("ac500", "500 Hz", "tab:blue"),
            ("ac2k",  "2 kHz",  "tab:orange"),
            ("ac8k",  "8 kHz",  "tab:green")]

# band4 runs inside the datasheet run folder, the 2 kHz setting from its own
BAND_SETTINGS = [("band4",    "band4_ac500", "500 Hz", "tab:blue"),
                 ("band4_2k", "band4_ac2k",  "2 kHz",  "tab:orange"),
                 ("band4",    "band4_ac8k",  "8 kHz",  "tab:green")]

# records of runs outside CI, committed beside this script
RECORDS       = os.path.dirname(os.path.abspath(__file__))
QTRACK_RECORD = "qtrack.toml"
THD_RECORD    = "thd_amplitude.toml"
TRIM_RECORD   = "trim_record.toml"
TRIM_LIMIT    = 2.0
TRACKS        = [("500", "500 Hz ratio", "tab:blue"),
                 ("2k",   "2 kHz ratio",  "tab:orange"),
                 ("8k",   "8 kHz ratio",  "tab:green")]
CORNER_LINES  = [("tt", "-"), ("slow_cold", "--"), ("fast_hot", ":")]
LIMIT_Q       = 2.62


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def bench_file(root, bench, name):
    return os.path.join(root, "spec", bench, CORNER, name)


def read(path, names):
    try:
        return data.read(data.locate(path, None), names)
    except data.MeasureError as error:
        raise PlotError(str(error)) from None


def record(name):
    path = os.path.join(RECORDS, name)
    try:
        with open(path, "rb") as handle:
            return path, tomllib.load(handle)
    except FileNotFoundError:
        raise PlotError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def series(path, table, keys, names):
    # equal-length finite arrays from one table of a record
    for key in keys:
        if key not in table:
            raise PlotError(f"{path}: no table {'.'.join(keys)}")
        table = table[key]
    arrays = []
    for name in names:
        if name not in table:
            raise PlotError(f"{path}: {'.'.join(keys)} has no {name}")
        arrays.append(np.asarray(table[name], dtype=float))
    if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 2:
        raise PlotError(f"{path}: {'.'.join(keys)} holds arrays of unequal or short length")
    if not np.all(np.isfinite(np.concatenate(arrays))):
        raise PlotError(f"{path}: {'.'.join(keys)} holds a value that is not finite")
    return arrays


def positive(path, name, values):
    if np.any(values <= 0):
        raise PlotError(f"{path}: {name} must be positive for a log axis")
    return values


def decibels(path, name, values):
    return 20 * np.log10(positive(path, name, values))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure():
    result, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.grid(True, which="major", color="0.85")
    return result, axes


def save(handle, folder, name):
    path = os.path.join(folder, name)
    handle.tight_layout()
    handle.canvas.draw()

    # Antialiased curves spread over thousands of colours. A small palette
    # keeps each file to a few tens of kB.
    image = Image.fromarray(np.asarray(handle.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=COLOURS).save(path, optimize=True)
    plt.close(handle)
    print(f"{path}  {os.path.getsize(path) / 1000:.1f} kB")


def response(root, folder):
    handle, axes = figure()
    lowest = 0.0
    span = []
    for bench, setting, color in SETTINGS:
        path = bench_file(root, bench, "ac.dat")
        frequency, bandpass, lowpass = read(path, ["frequency", "bp_mag", "lp_mag"])
        positive(path, "frequency", frequency)
        bandpass_db = decibels(path, "bp_mag", bandpass)
        lowpass_db = decibels(path, "lp_mag", lowpass)
        axes.semilogx(frequency, bandpass_db, color=color, label=f"{setting} bandpass")
        axes.semilogx(frequency, lowpass_db, color=color, linestyle="--", label=f"{setting} lowpass")
        lowest = min(lowest, bandpass_db.min(), lowpass_db.min())
        span += [frequency.min(), frequency.max()]

    # Clip the deep stopband and leave headroom so the legend clears the peaks.
    axes.set_xlim(min(span), max(span))
    axes.set_ylim(max(lowest, -40.0) - 2, 20)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title(f"Frequency response, extracted, {CORNER}, 500 Hz, 2 kHz and 8 kHz settings",
                   fontsize=10)
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    save(handle, folder, "datasheet_response.png")


def band_response(root, folder):
    handle, axes = figure()
    lowest = 0.0
    span = []
    for run, bench, setting, color in BAND_SETTINGS:
        path = bench_file(os.path.join(root, run), bench, "ac.dat")
        frequency, band = read(path, ["frequency", "band_mag"])
        positive(path, "frequency", frequency)
        band_db = decibels(path, "band_mag", band)
        axes.semilogx(frequency, band_db, color=color, label=f"{setting} setting")
        lowest = min(lowest, band_db.min())
        span += [frequency.min(), frequency.max()]

    # The peaks stand 12 dB up, so the top is raised to clear the legend.
    axes.set_xlim(min(span), max(span))
    axes.set_ylim(max(lowest, -60.0) - 2, 25)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|(BP \u2212 LP)/IN| (dB)")
    axes.set_title(f"band4 band response, extracted, {CORNER}, 500 Hz, 2 kHz and 8 kHz settings",
                   fontsize=10)
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    save(handle, folder, "datasheet_band4.png")


def noise(root, folder):
    path = bench_file(root, "noise8k", "noise.dat")
    frequency, density = read(path, ["frequency", "onoise_spectrum"])
    positive(path, "frequency", frequency)
    positive(path, "onoise_spectrum", density)

    handle, axes = figure()
    axes.loglog(frequency, density * 1e9, color="tab:green")
    axes.grid(True, which="minor", color="0.93")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/\u221aHz)")
    axes.set_title(f"Lowpass output noise, extracted, {CORNER}, 8 kHz setting", fontsize=10)
    save(handle, folder, "datasheet_noise.png")


def step(root, folder):
    path = bench_file(root, "step8k", "tran.dat")
    time, source, bandpass, lowpass = read(path, ["time", "in", "bp", "lp"])

    handle, axes = figure()
    axes.plot(time * 1e3, source, color="0.3", linewidth=1, linestyle=":", zorder=3, label="input")
    axes.plot(time * 1e3, bandpass, color="tab:blue", label="bandpass")
    axes.plot(time * 1e3, lowpass, color="tab:red", linestyle="--", label="lowpass")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Step response, extracted, {CORNER}, 8 kHz setting", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    save(handle, folder, "datasheet_step.png")


def thd_axes(axes, title):
    """The -40 dBc line, labels and legend of a THD-against-amplitude plot."""
    axes.axhline(THD_LEVEL, color="0.3", linestyle=":", label=f"{THD_LEVEL:.0f} dBc".replace("-", "\u2212"))
    axes.grid(True, which="minor", color="0.93")
    axes.set_xlabel("Input amplitude (mV peak)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="upper left")


def thd(root, folder):
    path = bench_file(root, "model", "thd_curve.dat")
    amplitude, level = read(path, ["amplitude_mv", "thd_dbc"])
    positive(path, "amplitude_mv", amplitude)

    handle, axes = figure()
    axes.semilogx(amplitude, level, color="tab:orange", marker=".", label="lowpass THD")
    thd_axes(axes, f"Lowpass THD, model, {CORNER}, 2 kHz setting")
    save(handle, folder, "datasheet_thd.png")


def psrr(root, folder):
    handle, axes = figure()
    for tag, setting, color in (("8k", "8 kHz", "tab:green"), ("500", "500 Hz", "tab:blue")):
        path = bench_file(root, "psrr", f"psrr_{tag}.dat")
        frequency, lowpass, bandpass = read(path, ["frequency", "lp_mag", "bp_mag"])
        positive(path, "frequency", frequency)
        axes.semilogx(frequency, decibels(path, "lp_mag", lowpass), color=color, label=f"{setting} lowpass")
        axes.semilogx(frequency, decibels(path, "bp_mag", bandpass), color=color, linestyle="--",
                      label=f"{setting} bandpass")
    axes.set_xlim(frequency.min(), frequency.max())
    axes.set_ylim(-60, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output over VDD (dB)")
    axes.set_title(f"Supply to output, extracted, {CORNER}, 500 Hz and 8 kHz settings", fontsize=10)
    axes.legend(fontsize=8, ncol=2, loc="upper left")
    save(handle, folder, "datasheet_psrr.png")


def qtrack(root, folder):
    path, tracks = record(QTRACK_RECORD)
    handle, axes = figure()
    for corner, line in CORNER_LINES:
        for tag, setting, color in TRACKS:
            f0, quality = series(path, tracks, [corner, f"ratio_{tag}"], ["f0_hz", "q"])
            positive(path, "f0_hz", f0)
            label = f"{setting}, {corner}" if corner == "tt" else None
            axes.semilogx(f0, quality, color=color, linestyle=line, marker=".", label=label)
    axes.axhline(LIMIT_Q, color="0.3", linestyle="-.", label=f"large-signal limit, Q = {LIMIT_Q}")
    axes.grid(True, which="minor", color="0.93")
    axes.set_xlabel("f0 (Hz)")
    axes.set_ylabel("Q")
    axes.set_title("Q against f0 at fixed IQ/IF, extracted, tt (solid), slow_cold (dashed), "
                   "fast_hot (dotted)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    save(handle, folder, "datasheet_qtrack.png")


def thd_amplitude(root, folder):
    path, curves = record(THD_RECORD)
    handle, axes = figure()
    for key, label, color, line in (("model", "model section", "tab:orange", "--"),
                                    ("transistor", "transistor section", "tab:red", "-")):
        amplitude, level = series(path, curves, [CORNER, key], ["amplitude_mv", "thd_dbc"])
        positive(path, "amplitude_mv", amplitude)
        axes.semilogx(amplitude, level, color=color, linestyle=line, marker=".", label=label)
    thd_axes(axes, f"Lowpass THD at 400 Hz, extracted, {CORNER}, 2 kHz setting")
    save(handle, folder, "datasheet_thd_amplitude.png")


def crossing_value(path, table, corner, name):
    value = table[corner].get(name)
    if not isinstance(value, (int, float)) or not np.isfinite(value):
        raise PlotError(f"{path}: {corner}.{name} is missing or not a number")
    return value


def trim_plot(root, folder):
    path, runs = record(TRIM_RECORD)
    handle, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN * 1.5, HEIGHT_IN), dpi=DPI,
                                         gridspec_kw={"width_ratios": [1, 1.4]})

    # crossings, 27 C and own temperature
    points = [("untrimmed_500_pct", "untrimmed, 500 Hz, 27 C", "tab:gray", "o"),
              ("trimmed_500_pct", "trimmed, 500 Hz, 27 C", "tab:blue", "s"),
              ("trimmed_8k_pct", "trimmed, 8 kHz, 27 C", "tab:green", "s"),
              ("own_500_pct", "trimmed, 500 Hz, own temperature", "tab:blue", "x"),
              ("own_8k_pct", "trimmed, 8 kHz, own temperature", "tab:green", "x")]
    crossings = [name for name in runs if name != "tt_samples"]
    if not crossings:
        raise PlotError(f"{path}: no crossing tables")
    position = np.arange(len(crossings))
    for offset, (name, label, color, marker) in zip(np.linspace(-0.24, 0.24, len(points)), points):
        values = [crossing_value(path, runs, corner, name) for corner in crossings]
        left.plot(position + offset, values, linestyle="none", marker=marker, color=color, label=label)
    left.set_xticks(position, crossings, fontsize=8)
    left.set_ylabel("f0 against nominal (%)")
    left.set_title("Crossings, no mismatch", fontsize=10)
    left.set_ylim(-30, 14)
    left.legend(fontsize=7, loc="lower right")

    # tt under mismatch, samples ordered by their untrimmed error
    untrimmed, trimmed_500, trimmed_8k = series(path, runs, ["tt_samples"],
                                                ["untrimmed_500_pct", "trimmed_500_pct", "trimmed_8k_pct"])
    order = np.argsort(untrimmed)
    sample = np.arange(1, len(order) + 1)
    right.plot(sample, untrimmed[order], color="tab:gray", marker="o", linestyle="none",
               label="untrimmed, 500 Hz")
    right.plot(sample, trimmed_500[order], color="tab:blue", marker="s", linestyle="none",
               label="trimmed, 500 Hz")
    right.plot(sample, trimmed_8k[order], color="tab:green", marker="s", linestyle="none",
               label="trimmed, 8 kHz")
    for axes in (left, right):
        axes.grid(True, color="0.85")
        axes.axhline(TRIM_LIMIT, color="0.3", linestyle="-.")
        axes.axhline(-TRIM_LIMIT, color="0.3", linestyle="-.")
    right.set_xlabel("Sample, by untrimmed error")
    right.set_ylabel("f0 against nominal at 27 C (%)")
    right.set_title(f"{CORNER}, 30 samples of mismatch", fontsize=10)
    right.legend(fontsize=7, loc="upper left")
    handle.suptitle("f0 before and after trim, extracted, rows at \u00b12 %", fontsize=10)
    save(handle, folder, "datasheet_trim.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTS = (response, noise, step, thd, psrr, qtrack, thd_amplitude, trim_plot, band_response)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the sign-off runs.")
    parser.add_argument("root", nargs="?", default="build/datasheet")
    parser.add_argument("folder", nargs="?", default="doc")
    parser.add_argument("--only", action="append", metavar="PLOT", choices=[plot.__name__ for plot in PLOTS],
                        help="draw this plot alone, may be repeated")
    arguments = parser.parse_args()

    try:
        if not os.path.isdir(arguments.root):
            raise PlotError(f"run folder {arguments.root} not found")
        if not os.path.isdir(arguments.folder):
            raise PlotError(f"output folder {arguments.folder} not found")
        for plot in PLOTS:
            if arguments.only and plot.__name__ not in arguments.only:
                continue
            plot(arguments.root, arguments.folder)
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
