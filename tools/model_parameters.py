"""Parameters of the real-number model from block simulations"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LSB = 1.0 / 64
TAPS = 25
FINE = 16
COARSE = 3

# Transitions of the cells of each folder, as the schematic draws them; F1
# to F3 also carry a balancing cell
sys.path.insert(0, str(ROOT / "xschem"))
from folding_stage import COARSE_TRANSITIONS as COARSE_CELLS, FOLDER_CELLS  # noqa: E402

IDEAL_TAPS = 1.0 + (np.arange(TAPS) - 12) * 2 * LSB


def centre(taps, transition):
    """Input at which the cell of a transition crosses: Vr(+m) - Vr(-m)."""
    m = (transition - 32) // 4
    return taps[12 + m] - taps[12 - m]


def run_ngspice(folder, name, lines):
    """Write a deck of these lines to the run folder, run it, and fail on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    print(f"{name}: ngspice {deck.name}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*(Timestep too small|simulation\(s\) aborted|failed!)", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{log}: ngspice failed: {bad[0] if bad else f'exit code {done.returncode}'}")


def run_block(folder, name, body_file, header, netlist):
    """Run one of the model's block decks at the sign-off corner."""
    run_ngspice(folder, name, [f"* blendfold model, {name}", f'.include "{header}"', f'.include "{netlist}"',
                               f'.include "{ROOT / body_file}"', ".end"])


def read_columns(path, count):
    """The x column and `count` value columns of an ngspice wrdata file."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {2 * count} finite columns, found {table.shape[1]}")
    return table[:, 0], table[:, 1::2]


def crossing(x, y, near, span=4.0):
    """The zero crossing of y(x) nearest `near` within +-span, by linear interpolation, or None."""
    found = None
    for k in np.flatnonzero((y[:-1] * y[1:] <= 0) & (y[:-1] != y[1:])):
        at = x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])
        if abs(at - near) <= span and (found is None or abs(at - near) < abs(found - near)):
            found = at
    return found


def folder_basis(vd, taps, folder, width):
    """Sum of the folder's cells, alternating in sign, each tanh((vd - centre) / width)."""
    total = np.zeros_like(vd)
    for k, transition in enumerate(FOLDER_CELLS[folder]):
        total += (-1) ** k * np.tanh((vd - centre(taps, transition)) / width)
    return total


def fit_folder(vd, measured, folder):
    """Gain, linear range and offset of one folder's cells from its swept output."""
    best = None
    for width in np.arange(0.5, 40.0, 0.05) * LSB:
        basis = folder_basis(vd, IDEAL_TAPS, folder, width)
        matrix = np.column_stack([basis, np.ones_like(vd)])
        solution = np.linalg.lstsq(matrix, measured, rcond=None)[0]
        error = float(np.sum((matrix @ solution - measured) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0], width, solution[1])
    error, gain, width, offset = best
    rms = math.sqrt(error / len(vd))
    return gain, width, offset, rms


def fine_signals(vd, taps, folders):
    """S0 to S15 of the model: four folders and the 4x interpolation between them."""
    outputs = [gain * folder_basis(vd, taps, f, width) + offset for f, (gain, width, offset) in enumerate(folders)]
    outputs.append(-outputs[0])
    return [((4 - k) * outputs[i // 4] + k * outputs[i // 4 + 1]) / 4 for i in range(FINE) for k in [i % 4]]


def model_fine_signal(vd, static, i):
    """Si of the model at the measured taps, shifted by the interpolation error of its crossing nearest vd."""
    vd = np.atleast_1d(np.asarray(vd, float))
    fold = np.clip(np.floor((vd / LSB + 32 - i) / 16 + 0.5), 0, (64 - i) // 16).astype(int)
    shift = np.asarray(static["interpolation"])[i + 16 * fold] * LSB
    return fine_signals(vd - shift, static["taps"], static["folders"])[i]


def measure_static(folder, header, netlist):
    """Ladder taps, folder fits, interpolation and coarse crossing errors from one DC run."""
    run_block(folder, "model_dc", "benches/model_dc.inc", header, netlist)
    _, taps = read_columns(folder / "model_taps.txt", TAPS)
    taps = taps[0]
    vd, signals = read_columns(folder / "model_sweep.txt", FINE + COARSE)
    x = vd / LSB + 32
    print("model: taps " + " ".join(f"{tap:.5f}" for tap in taps))

    # Fit each folder output (S0, S4, S8, S12) as a sum of its cells
    folders = []
    for f in range(4):
        gain, width, offset, rms = fit_folder(vd, signals[:, 4 * f], f)
        print(f"model: F{f} cell swing {gain * 1e3:.2f} mV, linear range {width / LSB:.2f} LSB, "
              f"offset {offset * 1e3:.2f} mV, fit residual {rms * 1e3:.2f} mV rms")
        folders.append((gain, width, offset))

    # Check the interpolated signs, then take each crossing's error against the fit
    model = fine_signals(vd, IDEAL_TAPS, folders)
    errors = np.zeros(65)
    for i in range(FINE):
        inner = np.abs(signals[:, i]) > 0.02
        wrong = np.mean(np.sign(model[i][inner]) != np.sign(signals[inner, i]))
        if wrong > 0.02:
            raise ValueError(f"S{i} of the fit takes the wrong sign at {wrong:.1%} of the sweep")
    for j in range(65):
        measured = crossing(x, signals[:, j % 16], j)
        fitted = crossing(x, model[j % 16], j)
        if measured is None or fitted is None:
            raise ValueError(f"transition {j}: no crossing of S{j % 16} within 4 LSB")
        errors[j] = measured - fitted
    print("model: interpolation error (LSB) " + " ".join(f"{error:+.3f}" for error in errors))

    coarse = np.zeros(COARSE)
    for b, transition in enumerate(COARSE_CELLS):
        measured = crossing(x, signals[:, FINE + b], transition, span=8.0)
        if measured is None:
            raise ValueError(f"coarse {b}: no crossing within 8 LSB of {transition}")
        coarse[b] = measured - transition
    print("model: coarse crossing error (LSB) " + " ".join(f"{error:+.3f}" for error in coarse))
    return {"taps": taps, "folders": folders, "interpolation": errors, "coarse": coarse}


def environment_paths():
    """$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which sign-off sets for a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this through signoff")
    return [Path(os.environ[name]).resolve() for name in names]


def edges(times, wave, level, rising):
    """Times at which a wave crosses a level in one direction, by linear interpolation."""
    above = wave > level
    found = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return np.array([times[k] + (times[k + 1] - times[k]) * (level - wave[k]) / (wave[k + 1] - wave[k]) for k in found])


OFFSET_LEVELS = [-0.6e-3, -0.2e-3, 0.2e-3, 0.6e-3]
HOLD_LEVELS = [-28.5 * LSB, 2 * LSB, 10 * LSB, 6 * LSB, 14 * LSB]
RAMP_SLOPE = 2 * LSB / 1e-9
RAMP_ZERO = 137.75e-9
SAMPLES = len(HOLD_LEVELS) + 1


def comparator_offset(decisions, levels=OFFSET_LEVELS):
    """Input offset from decisions on rising input levels: minus the midpoint where they step from 0 to 1."""
    if len(decisions) != len(levels):
        raise ValueError(f"{len(decisions)} decisions for {len(levels)} levels")
    flips = [k for k in range(len(levels) - 1) if decisions[k] != decisions[k + 1]]
    if len(flips) != 1 or decisions[flips[0]] != 0:
        raise ValueError(f"the decisions on {levels[0] * 1e3:+.1f} to {levels[-1] * 1e3:+.1f} mV do not step once "
                         f"from 0 to 1: {decisions}")
    return -(levels[flips[0]] + levels[flips[0] + 1]) / 2


def strobe_fit(settled, at_strobe):
    """One settled share for every signal and an offset for each, from rows of signals and columns of samples.

    Fits at_strobe = share x settled + offset of its row by least squares.
    """
    settled, at_strobe = np.asarray(settled, float), np.asarray(at_strobe, float)
    if settled.ndim != 2 or settled.shape != at_strobe.shape or settled.shape[1] < 2:
        raise ValueError(f"expected matching rows of two or more samples, got {settled.shape} and {at_strobe.shape}")
    spread = settled - settled.mean(axis=1, keepdims=True)
    if np.sum(spread ** 2) < 1e-12:
        raise ValueError("the settled values do not spread, so no share can be fitted")
    share = float(np.sum(spread * (at_strobe - at_strobe.mean(axis=1, keepdims=True))) / np.sum(spread ** 2))
    if not 0.2 < share < 1.5:
        raise ValueError(f"a settled share of {share:.3f} at the strobe is not a settling signal")
    return share, at_strobe.mean(axis=1) - share * settled.mean(axis=1)


def measure_dynamic(folder, header, netlist, vdd, static):
    """Hold gain, memory and aperture, folder settling at the strobe and comparator offset from one transient."""
    run_block(folder, "model_tran", "benches/model_tran.inc", header, netlist)
    times, columns = read_columns(folder / "model_tran.txt", 5 + FINE)
    vd, clock, strobe_clock, held, offset_out = columns[:, :5].T
    nodes = columns[:, 5:]

    # Sampling edges and strobes
    falls = edges(times, clock, vdd / 2, False)
    strobes = edges(times, strobe_clock, vdd / 2, True)
    falls = falls[falls > 5e-9][:SAMPLES]
    strobes = strobes[strobes > 20e-9][:SAMPLES]
    if len(falls) < SAMPLES or len(strobes) < SAMPLES:
        raise ValueError(f"found {len(falls)} sampling edges and {len(strobes)} strobes, expected {SAMPLES} of each")
    held_values = [float(np.interp(fall + 1e-9, times, held)) for fall in falls]
    print("model: held (LSB) " + " ".join(f"{value / LSB:+.3f}" for value in held_values))

    # Hold gain from the first sample, which follows the same level, then the
    # memory of the previous sample and the aperture delay on the ramp
    hold_gain = held_values[0] / HOLD_LEVELS[0]
    memory = (held_values[1] - hold_gain * HOLD_LEVELS[1]) / (held_values[0] - hold_gain * HOLD_LEVELS[1])
    effective = RAMP_ZERO + held_values[-1] / (hold_gain * RAMP_SLOPE)
    aperture = effective - falls[-1]

    # Each fine signal at the strobe against the model's static value for
    # the same held input and the ladder's taps: the share that has settled
    # since the reset, and, from the sample nearest its crossing, what the
    # reset and the comparators' kick leave on it. The first sample follows
    # the operating point, not a strobe, so it gives no offset.
    settled = np.array([model_fine_signal(held_values, static, i) for i in range(FINE)])
    at_strobe = np.array([[np.interp(strobe - 50e-12, times, nodes[:, i]) for strobe in strobes] for i in range(FINE)])
    settling = strobe_fit(settled, at_strobe)[0]
    node_offset = np.zeros(FINE)
    for i in range(FINE):
        nearest = 1 + int(np.argmin(np.abs(settled[i, 1:])))
        node_offset[i] = at_strobe[i, nearest] - settling * settled[i, nearest]
    print(f"model: settled share at the strobe {settling:.3f}")
    print("model: offset at the strobe (mV) " + " ".join(f"{offset * 1e3:+.2f}" for offset in node_offset))

    # Comparator threshold from its decisions on the ideal steps
    decisions = [int(np.interp(strobe + 5e-9, times, offset_out) > vdd / 2) for strobe in strobes[:len(OFFSET_LEVELS)]]
    print("model: comparator decisions " + " ".join(map(str, decisions)))
    offset = comparator_offset(decisions)

    result = {"hold_gain": hold_gain, "hold_memory": memory, "aperture": aperture, "settling": settling,
              "node_offset": node_offset, "comparator_offset": offset}
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not finite")
    print(f"model: hold gain {hold_gain:.4f}, memory {memory:.4f}, aperture {aperture * 1e9:.3f} ns, "
          f"comparator offset {offset * 1e3:+.2f} mV")
    return result


def measure(folder, header, netlist, vdd):
    """Every parameter of the model at the sign-off corner, from the block runs."""
    static = measure_static(folder, header, netlist)
    return static | measure_dynamic(folder, header, netlist, vdd, static)


def write_parameters(path, parameters, noise_rms=0.0):
    """The model's parameter file: one 'name index value' line each."""
    lines = [f"tap {k} {tap:.9g}" for k, tap in enumerate(parameters["taps"])]
    for f, (gain, width, offset) in enumerate(parameters["folders"]):
        lines += [f"cell_swing {f} {gain:.9g}", f"cell_range {f} {width:.9g}", f"folder_offset {f} {offset:.9g}"]
    lines += [f"interpolation_error {j} {error:.9g}" for j, error in enumerate(parameters["interpolation"])]
    lines += [f"coarse_error {b} {error:.9g}" for b, error in enumerate(parameters["coarse"])]
    lines += [f"hold_gain 0 {parameters['hold_gain']:.9g}", f"hold_memory 0 {parameters['hold_memory']:.9g}",
              f"aperture_ns 0 {parameters['aperture'] * 1e9:.9g}",
              f"comparator_offset 0 {parameters['comparator_offset']:.9g}", f"noise_rms 0 {noise_rms:.9g}"]
    lines += [f"settling 0 {parameters['settling']:.9g}"]
    lines += [f"node_offset {i} {offset:.9g}" for i, offset in enumerate(parameters["node_offset"])]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """Compile the model, the logic and the record testbench with Icarus."""
    image = Path(folder) / "model_record.vvp"
    sources = [ROOT / "model/blendfold_model.sv", ROOT / "rtl/blendfold_logic.sv", ROOT / "benches/model_record.sv"]
    print("model: compiling with Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return image


def run_record(folder, image, parameters_file, name, frequency_hz, amplitude, phase_deg, samples, first):
    """Run one sine record on the model and return its codes."""
    path = Path(folder) / f"{name}_codes.txt"
    path.unlink(missing_ok=True)
    arguments = [f"+model_params={parameters_file}", f"+frequency_mhz={frequency_hz / 1e6:.12g}",
                 f"+amplitude={amplitude:.12g}", f"+phase_deg={phase_deg:.12g}", f"+samples={samples}",
                 f"+first={first}", f"+codes={path}"]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0 or re.search(r"FATAL|ERROR|error", done.stdout + done.stderr) or not path.exists():
        raise RuntimeError(f"model record {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    codes = np.loadtxt(path, dtype=int, ndmin=1)
    if len(codes) != samples:
        raise RuntimeError(f"model record {name}: {len(codes)} codes, expected {samples}")
    return codes
