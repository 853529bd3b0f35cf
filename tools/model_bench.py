#!/usr/bin/env python3
"""blendfold model bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from histogram import sine_histogram_dnl  # noqa: E402
from model_parameters import compile_model, environment_paths, measure, run_record, write_parameters  # noqa: E402
from spectrum import sndr_db  # noqa: E402

CLOCK_HZ = 40e6
FIRST_CLOCK = 20

# Histogram: 16384 samples of 1021 cycles, 2 % over full scale, so that
# both end codes are hit
HISTOGRAM_SAMPLES = 16384
HISTOGRAM_CYCLES = 1021
HISTOGRAM_AMPLITUDE = 0.51

# Near Nyquist: 4096 samples of 2047 cycles at -0.5 dBFS
NYQUIST_SAMPLES = 4096
NYQUIST_CYCLES = 2047
NYQUIST_AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)


def main():
    folder, header, netlist = environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, nominal devices, no input noise", flush=True)
    parameters = measure(folder, header, netlist, vdd)
    parameters_file = folder / "model_params.txt"
    write_parameters(parameters_file, parameters)
    image = compile_model(folder)

    # DNL and missing codes from the sine histogram
    codes = run_record(folder, image, parameters_file, "histogram", CLOCK_HZ * HISTOGRAM_CYCLES / HISTOGRAM_SAMPLES,
                       HISTOGRAM_AMPLITUDE, 10.0, HISTOGRAM_SAMPLES, FIRST_CLOCK)
    dnl, missing, worst = sine_histogram_dnl(codes)
    with open(folder / "dnl.txt", "w") as out:
        out.write("# code dnl_lsb\n")
        for code in range(1, 63):
            out.write(f"{code} {dnl[code]:.5f}\n")
    worst_code = int(np.nanargmax(np.abs(dnl)))
    print(f"model: worst DNL {dnl[worst_code]:+.4f} LSB at code {worst_code}")

    # SNDR near Nyquist
    codes = run_record(folder, image, parameters_file, "nyquist", CLOCK_HZ * NYQUIST_CYCLES / NYQUIST_SAMPLES,
                       NYQUIST_AMPLITUDE, 10.0, NYQUIST_SAMPLES, FIRST_CLOCK)

    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"sndr_nyquist_db = {sndr_db(codes, NYQUIST_CYCLES):.3f}")
    print(f"share_spread_pct = {parameters['share_spread_pct']:.2f}")


if __name__ == "__main__":
    main()
