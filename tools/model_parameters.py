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


def fine_signals(vd, taps, folders, shares=(1.0, 1.0, 1.0, 1.0)):
    """S0 to S15 of the model: four folders, each times its settled share, and the 4x interpolation between them."""
    outputs = [share * (gain * folder_basis(vd, taps, f, width) + offset)
               for f, ((gain, width, offset), share) in enumerate(zip(folders, shares))]
    outputs.append(-outputs[0])
    return [((4 - k) * outputs[i // 4] + k * outputs[i // 4 + 1]) / 4 for i in range(FINE) for k in [i % 4]]


def model_fine_signal(vd, static, i, shares=(1.0, 1.0, 1.0, 1.0)):
    """Si of the model at the measured taps, shifted by the interpolation error of its crossing nearest vd."""
    vd = np.atleast_1d(np.asarray(vd, float))
    fold = np.clip(np.floor((vd / LSB + 32 - i) / 16 + 0.5), 0, (64 - i) // 16).astype(int)
    shift = np.asarray(static["interpolation"])[i + 16 * fold] * LSB
    return fine_signals(vd - shift, static["taps"], static["folders"], shares)[i]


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

# Held inputs in LSB, one a clock. The first follows the operating point, so
# it gives a gain free of memory but no strobe. The step to +28.5 LSB and back
# gives the memory. With the others, each folder output lies beyond 25 mV of
# either sign in three strobes or more, and every fine signal in two, which
# the shares' fits need. A ramp of 2 LSB/ns through zero at the last sampling
# edge follows.
SAMPLE_LEVELS = [-28.5, 28.5, -28.5, 11, -24, 18, -12, 13, -8]
PERIOD = 25e-9
FIRST_FALL = 12.75e-9
SAMPLES = len(SAMPLE_LEVELS) + 1
RAMP_SLOPE = 2 * LSB / 1e-9
RAMP_ZERO = FIRST_FALL + (SAMPLES - 1) * PERIOD
STOP = SAMPLES * PERIOD + 10e-9
HELD_DELAY = 1e-9
LARGE = 0.01
NEAR = 0.02


def input_source(levels=SAMPLE_LEVELS):
    """The vd source: each level from 2 ns after the rising edge before its sampling edge, then the ramp."""
    points = [(0.0, levels[0] * LSB)]
    for n in range(1, len(levels) + 1):
        start = n * PERIOD + 2e-9
        points.append((start, points[-1][1]))
        if n < len(levels):
            points.append((start + 0.2e-9, levels[n] * LSB))
        else:
            points += [(at, RAMP_SLOPE * (at - RAMP_ZERO)) for at in (start + 0.2e-9, STOP)]
    return "vvd vd 0 pwl(" + " ".join(f"{time * 1e9:.6g}n {value:.9g}" for time, value in points) + ")"


def comparator_offset(decisions, levels=OFFSET_LEVELS):
    """Input offset from decisions on rising input levels: minus the midpoint where they step from 0 to 1."""
    if len(decisions) != len(levels):
        raise ValueError(f"{len(decisions)} decisions for {len(levels)} levels")
    flips = [k for k in range(len(levels) - 1) if decisions[k] != decisions[k + 1]]
    if len(flips) != 1 or decisions[flips[0]] != 0:
        raise ValueError(f"the decisions on {levels[0] * 1e3:+.1f} to {levels[-1] * 1e3:+.1f} mV do not step once "
                         f"from 0 to 1: {decisions}")
    return -(levels[flips[0]] + levels[flips[0] + 1]) / 2


def hold_curve(levels, held):
    """Memory and the gain at each level from the held values of one constant level a clock.

    Each sample holds (1 - memory) x gain x level + memory x the previous held
    value, the first one its own. A level that is held again after another
    level tells memory and gain apart. Returns the memory, the distinct levels
    in rising order and the gain at each.
    """
    levels, held = np.asarray(levels, float), np.asarray(held, float)
    if levels.ndim != 1 or levels.shape != held.shape or len(levels) < 2:
        raise ValueError(f"expected matching lists of two or more levels and held values, got {levels.shape} "
                         f"and {held.shape}")
    if not np.all(np.isfinite(levels) & np.isfinite(held)):
        raise ValueError("a level or held value is not finite")
    distinct, index = np.unique(levels, return_inverse=True)
    if np.any(distinct == 0):
        raise ValueError("a level of zero gives no gain")

    # Previous held values of each repeated level must differ
    previous = np.concatenate([held[:1], held[:-1]])
    apart = sum(np.sum((previous[index == k] - previous[index == k].mean()) ** 2) for k in range(len(distinct)))
    if math.sqrt(apart) < LSB:
        raise ValueError("no level is held again after a level 1 LSB or more away, so memory and gain can't be "
                         "told apart")

    # Solve for each level's held value and the memory
    matrix = np.zeros((len(levels), len(distinct) + 1))
    matrix[np.arange(len(levels)), index] = 1.0
    matrix[:, -1] = previous
    solution = np.linalg.lstsq(matrix, held, rcond=None)[0]
    memory = float(solution[-1])
    if not -0.5 < memory < 0.5:
        raise ValueError(f"a memory of {memory:.3f} is no hold")
    return memory, distinct, solution[:-1] / ((1 - memory) * distinct)


def hold_gain_at(vd, levels, gains):
    """Gain at vd, linear between the measured levels and flat beyond them."""
    return np.interp(vd, levels, gains)


def share_fit(settled, at_strobe, large=LARGE):
    """Settled share and offset of one signal, fitted as at_strobe = share x settled + offset by least squares.

    At least two samples beyond +-large of each sign are needed, so that the
    fit is well conditioned.
    """
    settled, at_strobe = np.asarray(settled, float), np.asarray(at_strobe, float)
    if settled.ndim != 1 or settled.shape != at_strobe.shape:
        raise ValueError(f"expected matching lists of samples, got {settled.shape} and {at_strobe.shape}")
    if not np.all(np.isfinite(settled) & np.isfinite(at_strobe)):
        raise ValueError("a sample is not finite")
    if np.sum(settled > large) < 2 or np.sum(settled < -large) < 2:
        raise ValueError(f"fewer than two samples beyond {large * 1e3:.0f} mV of each sign: "
                         f"{np.sum(settled > large)} above, {np.sum(settled < -large)} below")
    matrix = np.column_stack([settled, np.ones_like(settled)])
    share, offset = np.linalg.lstsq(matrix, at_strobe, rcond=None)[0]
    if not 0.2 < share < 1.5:
        raise ValueError(f"a settled share of {share:.3f} at the strobe is not a settling signal")
    return float(share), float(offset)


def share_spread_pct(shares):
    """100 x (largest share / smallest share - 1)."""
    shares = np.asarray(shares, float)
    if shares.ndim != 1 or len(shares) < 2 or not np.all(np.isfinite(shares)) or np.any(shares <= 0):
        raise ValueError(f"expected two or more positive shares, got {shares}")
    return 100 * (shares.max() / shares.min() - 1)


def crossing_offsets(dynamic, at_strobe, near=NEAR):
    """Each signal's offset at the strobe against the model, the mean over its samples within `near` of a crossing.

    Takes rows of signals and columns of samples, and returns the offsets and
    how many samples each came from. A signal with no sample that close takes
    its nearest one. The error at the strobe changes from fold to fold, so one
    sample would carry its own fold's error to the signal's other crossings.
    """
    dynamic, at_strobe = np.asarray(dynamic, float), np.asarray(at_strobe, float)
    if dynamic.ndim != 2 or dynamic.shape != at_strobe.shape or dynamic.shape[1] == 0:
        raise ValueError(f"expected matching rows of samples, got {dynamic.shape} and {at_strobe.shape}")
    if not np.all(np.isfinite(dynamic) & np.isfinite(at_strobe)):
        raise ValueError("a sample is not finite")
    close = np.abs(dynamic) < near
    close[np.arange(len(dynamic)), np.argmin(np.abs(dynamic), axis=1)] = True
    residual = np.where(close, at_strobe - dynamic, 0.0)
    counts = close.sum(axis=1)
    return residual.sum(axis=1) / counts, counts


def run_transient(folder, header, netlist):
    """Run the model's transient deck on the sign-off cells with the held levels of SAMPLE_LEVELS."""
    body = (ROOT / "benches/model_tran.inc").read_text().replace("{stop}", f"{STOP * 1e9:.6g}n")
    run_ngspice(folder, "model_tran", ["* blendfold model, model_tran", f'.include "{header}"',
                                       f'.include "{netlist}"', input_source(), body, ".end"])


def measure_dynamic(folder, header, netlist, vdd, static):
    """Hold gain curve, memory, aperture, shares and offsets at the strobe and comparator offset from one transient."""
    run_transient(folder, header, netlist)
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
    held_values = np.array([np.interp(fall + HELD_DELAY, times, held) for fall in falls])
    print("model: held (LSB) " + " ".join(f"{value / LSB:+.3f}" for value in held_values))

    # Hold gain at each level and memory, then the aperture delay on the ramp
    memory, hold_levels, hold_gains = hold_curve(np.array(SAMPLE_LEVELS) * LSB, held_values[:-1])
    print("model: hold gain " + ", ".join(f"{gain:.4f} at {level / LSB:+.1f}"
                                         for level, gain in zip(hold_levels, hold_gains)) + " LSB")
    effective = RAMP_ZERO + held_values[-1] / (hold_gain_at(held_values[-1], hold_levels, hold_gains) * RAMP_SLOPE)
    aperture = effective - falls[-1]
    # The track time constant makes the hold lag a moving input, so the
    # effective instant can come before the edge. The model samples on its
    # edge or later, and a common delay of every sample moves no figure.
    if -1e-9 < aperture < 0:
        print(f"model: aperture {aperture * 1e9:+.3f} ns taken as 0")
        aperture = 0.0

    # Each fine signal at the strobe against the model's static value for the
    # same held input and the ladder's taps. The first sample follows the
    # operating point, not a strobe, so it is left out.
    settled = np.array([model_fine_signal(held_values, static, i) for i in range(FINE)])[:, 1:]
    at_strobe = np.array([[np.interp(strobe - 50e-12, times, nodes[:, i]) for strobe in strobes[1:]]
                          for i in range(FINE)])
    folder_shares = np.array([share_fit(settled[4 * f], at_strobe[4 * f])[0] for f in range(4)])
    signal_shares = np.array([share_fit(settled[i], at_strobe[i])[0] for i in range(FINE)])
    spread = share_spread_pct(signal_shares)
    print("model: folder shares at the strobe "
          + " ".join(f"F{f} {share:.3f}" for f, share in enumerate(folder_shares)))
    print("model: signal shares at the strobe "
          + " ".join(f"S{i} {share:.3f}" for i, share in enumerate(signal_shares)) + f", spread {spread:.2f} %")

    # Offset of each signal against the model with the folder shares, from
    # its samples near a crossing, and what is left there
    dynamic = np.array([model_fine_signal(held_values[1:], static, i, folder_shares) for i in range(FINE)])
    node_offset, counts = crossing_offsets(dynamic, at_strobe)
    print("model: offset at the strobe (mV) " + " ".join(f"{offset * 1e3:+.2f}" for offset in node_offset)
          + f", from {counts.min()} to {counts.max()} samples each")
    residual = at_strobe - dynamic - node_offset[:, None]
    close = np.abs(dynamic) < NEAR
    if np.any(close):
        rms = np.sqrt(np.mean(residual[close] ** 2))
        print(f"model: strobe residual within {NEAR * 1e3:.0f} mV of a crossing {rms * 1e3:.2f} mV rms over "
              f"{np.sum(close)} samples, largest {np.max(np.abs(residual[close])) * 1e3:.2f} mV")

    # Comparator threshold from its decisions on the ideal steps
    decisions = [int(np.interp(strobe + 5e-9, times, offset_out) > vdd / 2) for strobe in strobes[:len(OFFSET_LEVELS)]]
    print("model: comparator decisions " + " ".join(map(str, decisions)))
    offset = comparator_offset(decisions)

    result = {"hold_levels": hold_levels, "hold_gains": hold_gains, "hold_memory": memory, "aperture": aperture,
              "folder_shares": folder_shares, "signal_shares": signal_shares, "share_spread_pct": spread,
              "node_offset": node_offset, "comparator_offset": offset}
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not finite")
    print(f"model: memory {memory:.5f}, aperture {aperture * 1e9:.3f} ns, comparator offset {offset * 1e3:+.2f} mV")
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
    for k, (level, gain) in enumerate(zip(parameters["hold_levels"], parameters["hold_gains"])):
        lines += [f"hold_level {k} {level:.9g}", f"hold_gain {k} {gain:.9g}"]
    lines += [f"hold_memory 0 {parameters['hold_memory']:.9g}", f"aperture_ns 0 {parameters['aperture'] * 1e9:.9g}",
              f"comparator_offset 0 {parameters['comparator_offset']:.9g}", f"noise_rms 0 {noise_rms:.9g}"]
    lines += [f"folder_share {f} {share:.9g}" for f, share in enumerate(parameters["folder_shares"])]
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
