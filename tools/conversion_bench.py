#!/usr/bin/env python3
"""blendfold conversion bench"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_record import read_codes, window  # noqa: E402
from model_parameters import (ROOT, compile_model, environment_paths, measure, run_ngspice,  # noqa: E402
                              run_record, write_parameters)
from spectrum import sndr_db  # noqa: E402

DECK = ROOT / "benches/conversion.sp"
FIRST_CLOCK = 10
SAMPLES = 64
CYCLES = 7
CLOCK_HZ = 40e6


def deck_body(path, values=None):
    """The deck less its title, model library, own supply value and .end, with its includes made absolute.

    `values` maps a plain .param of the deck, such as fin or record_phase, to the number that replaces it.
    """
    values = values or {}
    lines = []
    replaced = set()
    for line in path.read_text().splitlines()[1:]:
        if re.match(r"\s*\.(lib\s|end\s*$|param\s+vdd\s*=)", line, re.I):
            continue
        parameter = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if parameter and parameter[1] in values:
            line = f".param {parameter[1]}={values[parameter[1]]:.12g}"
            replaced.add(parameter[1])
        include = re.match(r"(\s*\.include\s+)\"?([^\"\s]+)\"?\s*$", line, re.I)
        if include and not os.path.isabs(include[2]):
            line = f'{include[1]}"{ROOT / include[2]}"'
        lines.append(line)
    missing = sorted(set(values) - replaced)
    if missing:
        raise ValueError(f"{path} sets no .param {', '.join(missing)} to replace")
    return lines


def deck_parameter(path, name):
    """A number that the deck sets with .param, in SI units."""
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([\d.eE+-]+)(meg|m|u)?\s*$", path.read_text())
    if not match:
        raise ValueError(f"{path} sets no plain .param {name}")
    return float(match[1]) * {"meg": 1e6, "m": 1e-3, "u": 1e-6, None: 1.0}[match[2]]


def run_transistors(folder, header, netlist, values):
    """Run the deck on the sign-off cells, with the corner's header last so that its supply wins."""
    run_ngspice(folder, "conversion", ["* blendfold conversion on the sign-off cells", f'.include "{netlist}"',
                                       *deck_body(DECK, values), f'.include "{header}"', ".end"])


def main():
    parser = argparse.ArgumentParser(description="the conversion deck on transistors and on the model")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"input periods in {SAMPLES} samples")
    parser.add_argument("--phase", type=float, help="the deck's record_phase in degrees, which sets where the "
                        "samples fall on the sine")
    parser.add_argument("--no-model", action="store_true", help="convert on the transistors only")
    arguments = parser.parse_args()
    cycles = arguments.cycles
    if not 0 < cycles < SAMPLES / 2 or math.gcd(cycles, SAMPLES) != 1:
        raise ValueError(f"{cycles} periods in {SAMPLES} samples is no coherent record below Nyquist")
    folder, header, netlist = environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency = CLOCK_HZ * cycles / SAMPLES

    # Transistors with the extracted folding stage, at the deck's own
    # frequency unless another is asked for
    if cycles == CYCLES and not math.isclose(deck_parameter(DECK, "fin"), frequency):
        raise ValueError(f"the deck's input of {deck_parameter(DECK, 'fin')} Hz is not {CYCLES} periods in "
                         f"{SAMPLES} clocks")
    values = {} if cycles == CYCLES else {"fin": frequency}
    if arguments.phase is not None:
        values["record_phase"] = arguments.phase
    record_phase = values.get("record_phase", deck_parameter(DECK, "record_phase"))
    print(f"conversion: {cycles} periods in {SAMPLES} samples, {frequency / 1e6:.6g} MHz, record phase "
          f"{record_phase:.4g} degrees", flush=True)
    run_transistors(folder, header, netlist, values)
    print(f"conversion: reading {folder / 'conversion_codes.txt'} at vdd {vdd} V")
    clocks, codes, ready, _ = read_codes(folder / "conversion_codes.txt", vdd)
    record = window(clocks, codes, ready, FIRST_CLOCK, SAMPLES)
    print("codes " + " ".join(str(code) for code in record))
    transistors = sndr_db(record, cycles)
    print(f"sndr_db = {transistors:.3f}")
    if arguments.no_model:
        return

    # Model on the same input, with its parameters measured here at the
    # same corner; its record starts 64 clocks later, a whole number of input
    # periods, so that it samples the same points of the sine
    parameters = measure(folder, header, netlist, vdd)
    parameters_file = folder / "model_params.txt"
    write_parameters(parameters_file, parameters, noise_rms=deck_parameter(DECK, "noise_rms"))

    # Peak and phase of the deck's differential sine
    amplitude = 0.5 * 10 ** (-0.5 / 20)
    phase = record_phase + 360 * frequency * 11 * 25e-9
    image = compile_model(folder)
    model_codes = run_record(folder, image, parameters_file, "conversion", frequency, amplitude, phase,
                             SAMPLES, FIRST_CLOCK + SAMPLES)
    print("model codes " + " ".join(str(code) for code in model_codes))
    model = sndr_db(model_codes, cycles)
    print(f"model_sndr_db = {model:.3f}")
    print(f"model_gap_db = {abs(model - transistors):.3f}")


if __name__ == "__main__":
    main()
