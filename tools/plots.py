#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

try:
    import matplotlib
except ImportError:
    sys.exit("plots: matplotlib is not installed (pip install matplotlib)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
from codes_record import read_codes  # noqa: E402
from spectrum import sndr_db  # noqa: E402
from wake_post import ready_table, rising_crossings  # noqa: E402

LIMITS = TOOLS.parent / "signoff" / "blendfold.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "x"}
SAMPLE_RATE_MHZ = 40.0
CLOCK_NS = 25.0
SAMPLES = 64
CYCLES = 7
FULL_SCALE_CODES = 32
FLOOR_DBFS = -80.0
PLOTS = ("spectrum", "staircase", "wake", "dnl")


class InputError(Exception):
    pass


def read(path, reader):
    """Run reader on path, and turn any failure into one plain message that names the file."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        return reader(path)
    except (OSError, ValueError, IndexError) as error:
        reason = str(error)
        raise InputError(reason if str(path) in reason else f"{path}: {reason}") from error


def corner_supplies():
    limits = read(LIMITS, lambda path: tomllib.loads(path.read_text()))
    return {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}


def dnl_limit():
    limits = read(LIMITS, lambda path: tomllib.loads(path.read_text()))
    for row in limits.get("spec", []):
        if row.get("name") == "dnl":
            return float(row["max"])
    raise InputError(f"{LIMITS}: no dnl row")


def figure(rows=1):
    return plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    print(f"generated {path} ({path.stat().st_size // 1024} kB)")


def record_codes(path):
    for line in path.read_text().splitlines():
        if line.startswith("codes "):
            codes = [int(word) for word in line.split()[1:]]
            if len(codes) != SAMPLES:
                raise ValueError(f"expected {SAMPLES} codes, found {len(codes)}")
            return np.array(codes)
    raise ValueError("no line of codes")


def spectrum(run, out):
    path = run / "spec" / "conversion" / "tt" / "command.log"
    print(f"spectrum: reading {path}")
    codes = read(path, record_codes)
    sndr = read(path, lambda path: sndr_db(codes, CYCLES))

    # Scale each bin to a full-scale sine of 32 codes amplitude
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / SAMPLES
    amplitude[-1] /= 2
    with np.errstate(divide="ignore"):
        dbfs = np.maximum(20 * np.log10(amplitude / FULL_SCALE_CODES), FLOOR_DBFS)
    bins = np.arange(1, len(dbfs))
    frequency = bins * SAMPLE_RATE_MHZ / SAMPLES

    # Draw every bin above DC, the signal in red
    fig, axes = figure()
    axis = axes[0, 0]
    axis.vlines(frequency, FLOOR_DBFS, dbfs[bins], colors="tab:blue", linewidth=1.5)
    axis.plot(frequency, dbfs[bins], "o", color="tab:blue", markersize=3)
    axis.plot(frequency[CYCLES - 1], dbfs[CYCLES], "o", color="tab:red", markersize=6,
              label=f"signal, {CYCLES * SAMPLE_RATE_MHZ / SAMPLES:.3f} MHz, {dbfs[CYCLES]:.1f} dBFS")
    axis.set_xlim(0, SAMPLE_RATE_MHZ / 2 + 0.3)
    axis.set_xticks(np.arange(0, SAMPLE_RATE_MHZ / 2 + 1, 2.5))
    axis.set_ylim(FLOOR_DBFS, 5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Output spectrum at tt, {SAMPLES} samples at {SAMPLE_RATE_MHZ:.0f} MS/s, SNDR {sndr:.2f} dB")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(fig, out / "spectrum_tt.png")


def staircase_steps(path):
    steps = re.findall(r"^clock (\d+): code (\d+), expected (\d+)", path.read_text(), re.MULTILINE)
    if not steps:
        raise ValueError("no step of the staircase")
    return np.array(steps, dtype=int)


def staircase(run, out):
    fig, axes = figure(2)
    top, bottom = axes[:, 0]
    worst = 0
    # Shift the corners' errors sideways so that equal errors stay apart
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        path = run / "spec" / "codes" / corner / "post.log"
        print(f"staircase: reading {path}")
        steps = read(path, staircase_steps)
        expected, code = steps[:, 2], steps[:, 1]
        worst = max(worst, int(np.abs(code - expected).max()))
        top.plot(expected, code, "o", color=COLOURS[corner], markersize=3, label=corner)
        bottom.plot(expected + offset, code - expected, "o", color=COLOURS[corner], markersize=3, label=corner)

    # Draw the ideal staircase and label the axes
    top.plot([0, 63], [0, 63], color="grey", linewidth=0.8, zorder=0)
    top.set_ylabel("Code read")
    top.set_title(f"Code staircase, worst error {worst} LSB")
    top.legend(loc="upper left", fontsize=8)
    bottom.set_ylim(-2.5, 2.5)
    bottom.set_yticks([-2, -1, 0, 1, 2])
    bottom.set_xlim(-1, 64)
    bottom.set_xlabel("Expected code")
    bottom.set_ylabel("Error (LSB)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(fig, out / "staircase.png")


def wake_trace(path, vdd):
    """Time from the rise of en, ready, and the time of ready's last rise."""
    times, ready, enable = ready_table(path)
    start = rising_crossings(times, enable, vdd / 2)[0]
    rise = rising_crossings(times, ready, vdd / 2)[-1]
    return 1e9 * (times - start), ready, 1e9 * (rise - start), 1e9 * start


def wake(run, out):
    supplies = corner_supplies()
    fig, axes = figure(2)
    top, bottom = axes[:, 0]
    for corner in CORNERS:
        if corner not in supplies:
            raise InputError(f"{LIMITS}: no corner {corner}")
        vdd = supplies[corner]
        folder = run / "spec" / "wake" / corner
        print(f"wake: reading {folder}/wake_en_*.txt at vdd {vdd} V")
        times, ready, ready_ns, start_ns = read(folder / "wake_en_ready.txt", lambda path: wake_trace(path, vdd))
        clocks, codes, _, _ = read(folder / "wake_en_codes.txt", lambda path: read_codes(path, vdd))
        top.plot(times, ready, color=COLOURS[corner], linewidth=1, label=f"{corner}, ready at {ready_ns:.0f} ns")
        bottom.plot(clocks * CLOCK_NS - start_ns, codes, MARKERS[corner], color=COLOURS[corner], fillstyle="none",
                    markersize=5, label=corner)

    # Label the axes
    top.set_ylabel("ready (V)")
    top.set_title("Wake-up after en rises, input at code 32")
    top.legend(loc="upper left", fontsize=8)
    bottom.set_ylim(-2, 66)
    bottom.set_yticks([0, 16, 32, 48, 63])
    bottom.set_xlabel("Time after en rises (ns)")
    bottom.set_ylabel("Code at rising clk")
    bottom.legend(loc="upper left", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(fig, out / "wake.png")


def dnl_table(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2:
        raise ValueError(f"expected 2 columns, found {table.shape[1]}")
    if not np.array_equal(table[:, 0], np.arange(1, 63)):
        raise ValueError("expected one row for each code from 1 to 62")
    if not np.all(np.isfinite(table[:, 1])):
        raise ValueError("a DNL is not a number")
    return table[:, 0].astype(int), table[:, 1]


def dnl(run, out):
    limit = dnl_limit()
    fig, axes = figure(len(CORNERS))
    for axis, corner in zip(axes[:, 0], CORNERS):
        path = run / "spec" / "model" / corner / "dnl.txt"
        print(f"dnl: reading {path}")
        codes, values = read(path, dnl_table)
        axis.vlines(codes, 0, values, colors=COLOURS[corner], linewidth=2)
        for level in (-limit, limit):
            axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
        span = max(1.0, 1.1 * np.abs(values).max())
        axis.set_ylim(-span, span)
        axis.set_ylabel("DNL (LSB)")
        axis.text(0.01, 0.8, f"{corner}, worst {np.abs(values).max():.2f} LSB", transform=axis.transAxes, fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0, 0].set_title(f"DNL of the model, limit {limit} LSB")
    axes[-1, 0].set_xlim(0, 63)
    axes[-1, 0].set_xlabel("Code")
    save(fig, out / "dnl.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("run", type=Path, help="the run's output folder, which holds spec/")
    parser.add_argument("--out", type=Path, default=TOOLS.parent / "doc", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS, help="draw only these plots")
    arguments = parser.parse_args()

    # Refuse a folder that is not a run's output
    if not (arguments.run / "spec").is_dir():
        sys.exit(f"plots: {arguments.run / 'spec'}: no such folder")
    arguments.out.mkdir(parents=True, exist_ok=True)
    drawers = {"spectrum": spectrum, "staircase": staircase, "wake": wake, "dnl": dnl}
    try:
        for name in arguments.only:
            drawers[name](arguments.run, arguments.out)
    except InputError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
