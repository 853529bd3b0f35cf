#!/usr/bin/env python3
"""blendfold settling probe"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_probe import read_raw  # noqa: E402
from model_parameters import (FINE, LSB, ROOT, edges, environment_paths, read_columns,  # noqa: E402
                              run_block, run_ngspice)

PERIOD = 25e-9
WARM_UP = 2
FOLDERS = (0, 4, 8, 12)
NEAR_MV = 4.0
BIG_MV = 10.0

# Held inputs, x in LSB above code 0: next to the transitions whose codes
# stray in the converter's records (S1 at 17, S13 at 29, S14 at 30 and 62,
# S3 at 35), next to each folder's own crossings, and two far from every
# crossing for the shares
LEVELS = [17.4, 29.4, 30.4, 35.4, 62.4, 1.4, 32.2, 16.4, 48.4, 4.3, 8.2, 12.3, 24.0, 40.0, 20.6, 45.6]


def input_source(levels):
    """The vd source: each level applied 5 ns into track and sampled on the next falling edge."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        start = (WARM_UP - 1 + k) * PERIOD + 5e-9
        points += [(start, points[-1][1]), (start + 0.2e-9, level)]
    text = " ".join(f"{time:.4g} {(level - 32) * LSB:.6g}" for time, level in points)
    return f"vvd vd 0 pwl({text})"


def run_probe(folder, header, netlist):
    """The probe transient on the sign-off cells."""
    levels = [LEVELS[0]] * WARM_UP + LEVELS
    stop = (len(levels) + 1) * PERIOD
    body = (ROOT / "benches/settling_probe.inc").read_text().replace("{stop}", f"{stop * 1e9:.1f}n")
    run_ngspice(folder, "settling_probe", ["* blendfold settling probe", f'.include "{header}"',
                                           f'.include "{netlist}"', input_source(LEVELS), body, ".end"])


def main():
    folder, header, netlist = environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Settled values: the DC sweep with the same ideal taps and tails
    run_block(folder, "model_dc", "benches/model_dc.inc", header, netlist)
    sweep_vd, sweep = read_columns(folder / "model_sweep.txt", FINE + 3)
    run_probe(folder, header, netlist)
    vectors = read_raw(folder / "settling_probe.raw")
    time = vectors["time"]

    def at(name, instant):
        return float(np.interp(instant, time, vectors[name]))

    def signal(i, instant):
        return at(f"v(s{i}p)", instant) - at(f"v(s{i}n)", instant)

    releases = edges(time, vectors["v(rstb)"], vdd / 2, True)
    strobes = edges(time, vectors["v(cclk)"], vdd / 2, True)
    track_rises = edges(time, vectors["v(track)"], vdd / 2, True)
    track_falls = edges(time, vectors["v(track)"], vdd / 2, False)
    samples = []
    timing = []
    print("settling_probe: held input against its source at the sampling edge")
    for k, level in enumerate(LEVELS):
        strobe = strobes[np.argmin(np.abs(strobes - (WARM_UP + k) * PERIOD))]
        release = releases[releases < strobe][-1]
        sampled = track_falls[track_falls < strobe][-1]
        started = track_rises[track_rises > strobe][0]
        ended = track_falls[track_falls > started][0]
        timing.append((strobe - sampled, release - sampled, started - strobe, ended - started))
        held = (at("v(hp)", strobe - 50e-12) - at("v(hn)", strobe - 50e-12))
        if abs(held / LSB + 32 - level) > 1:
            raise ValueError(f"the input held at the strobe at {strobe * 1e9:.2f} ns reads x = {held / LSB + 32:.2f}, "
                             f"not the level {level}")
        source = at("v(vd)", sampled)
        early = at("v(hp)", sampled + 1e-9) - at("v(hn)", sampled + 1e-9)
        print(f"x {level:6.2f}: source {source / LSB:+8.3f} LSB, held {early / LSB:+8.3f} LSB 1 ns after the "
              f"edge ({100 * (early / source - 1):+.2f} %), {held / LSB:+8.3f} LSB at the strobe")
        static = np.array([np.interp(held, sweep_vd, sweep[:, i]) for i in range(FINE)])
        samples.append((level, release, strobe, held, static))
    hold_ns, release_ns, gap_ns, track_ns = 1e9 * np.array(timing).mean(axis=0)
    print(f"settling_probe: sampling edge to strobe {hold_ns:.2f} ns, to the reset release {release_ns:.2f} ns; "
          f"strobe to track {gap_ns:.2f} ns; track {track_ns:.2f} ns")

    # Folder outputs from the release to the strobe, as shares of their settled value
    offsets_ns = (1, 2, 4, 6, 8, 10)
    print("settling_probe: folder outputs after the reset release, share of the settled value")
    print("   x     held  folder  settled mV  " + "  ".join(f"{t:>4d}ns" for t in offsets_ns) + "  strobe")
    for level, release, strobe, held, static in samples:
        for i in FOLDERS:
            if abs(static[i]) * 1e3 < BIG_MV:
                continue
            shares = [signal(i, release + t * 1e-9) / static[i] for t in offsets_ns]
            print(f"{level:6.2f} {held / LSB + 32:7.3f}   S{i:<2d}  {static[i] * 1e3:9.2f}   "
                  + "  ".join(f"{share:6.3f}" for share in shares) + f"  {signal(i, strobe) / static[i]:6.3f}")

    # Share of each fine signal at the strobe, fitted through the origin over
    # the samples where it is large
    shares = np.zeros(FINE)
    for i in range(FINE):
        settled = np.array([s[4][i] for s in samples])
        strobed = np.array([signal(i, s[2]) for s in samples])
        big = np.abs(settled) * 1e3 >= BIG_MV
        shares[i] = np.sum(settled[big] * strobed[big]) / np.sum(settled[big] ** 2)
    print("settling_probe: share at the strobe " + " ".join(f"S{i} {shares[i]:.3f}" for i in range(FINE)))
    print(f"settling_probe: S13 to S3 {np.mean(shares[[13, 14, 15, 0, 1, 2, 3]]):.3f}, "
          f"S5 to S11 {np.mean(shares[5:12]):.3f}")

    # Comparators near their crossing: input from the strobe to the decision,
    # beside the decisions of their neighbours
    print("settling_probe: comparators within 4 mV of their crossing when settled")
    for level, release, strobe, held, static in samples:
        for i in range(FINE):
            if abs(static[i]) * 1e3 >= NEAR_MV:
                continue
            wanted = static[i] > 0
            decided = at(f"v(fine{i})", strobe + 4e-9) > vdd / 2
            line = (f"x {level:6.2f} held {held / LSB + 32:7.3f} S{i:<2d} settled {static[i] * 1e3:+6.2f} mV, "
                    f"share x settled {shares[i] * static[i] * 1e3:+6.2f}, strobe {signal(i, strobe) * 1e3:+6.2f}, "
                    "then " + " ".join(f"{signal(i, strobe + t * 1e-9) * 1e3:+6.2f}" for t in (0.2, 0.5, 1.0, 1.5))
                    + f" mV at +0.2 to +1.5 ns, decided {int(decided)}{'' if decided == wanted else ' (against)'}")
            timings = []
            for j in ((i - 1) % FINE, i, (i + 1) % FINE):
                node = "set" if at(f"v(fine{j})", strobe + 4e-9) > vdd / 2 else "reset"
                rise = edges(time, vectors[f"v(xfine{j}.{node})"], vdd / 2, True)
                rise = rise[(rise > strobe) & (rise < strobe + 5e-9)]
                timings.append(f"S{j} {node} {(rise[0] - strobe) * 1e9:.2f} ns" if len(rise) else f"S{j} none")
            print(line + "; " + ", ".join(timings))

    spread = shares.max() / shares.min() - 1
    print(f"share_spread_pct = {100 * spread:.2f}")


if __name__ == "__main__":
    main()
