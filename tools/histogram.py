#!/usr/bin/env python3
"""Sine-histogram DNL"""

import argparse
import sys

import numpy as np


def sine_histogram_dnl(codes, bits=6):
    """DNL in LSB, missing codes and worst |DNL| of a record driven by an overdriving sine.

    Returns (dnl, missing, worst). dnl holds one entry for each of the 2**bits
    codes, with NaN at the two open end codes. missing lists every code that
    has no hit, and worst is the largest |DNL| over the inner codes.
    """
    if bits < 2:
        raise ValueError(f"at least 2 bits are needed, got {bits}")
    levels = 2 ** bits
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise ValueError(f"a non-empty list of codes is needed, got shape {record.shape}")
    if record.dtype.kind not in "iuf":
        raise ValueError(f"the codes must be integers, got {record.dtype}")
    if record.dtype.kind == "f" and not np.all(np.isfinite(record) & (record == np.rint(record))):
        raise ValueError("the record holds a code that is not an integer")
    record = record.astype(np.int64)
    outside = record[(record < 0) | (record >= levels)]
    if outside.size:
        raise ValueError(f"code {outside[0]} is outside 0 to {levels - 1}")

    # Refuse a sine that stops short of either end
    hits = np.bincount(record, minlength=levels)
    for end in (0, levels - 1):
        if hits[end] == 0:
            raise ValueError(f"the record never reaches code {end}, so the sine does not overdrive that end "
                             "and the histogram cannot be referred to it")
    if hits[1:-1].sum() == 0:
        raise ValueError("no inner code has a hit")

    # Place the transitions from the cumulative histogram
    below = np.cumsum(hits)[:-1]
    transitions = -np.cos(np.pi * below / record.size)

    # Refer the inner code widths to their mean
    widths = np.diff(transitions)
    dnl = np.full(levels, np.nan)
    dnl[1:-1] = widths / widths.mean() - 1
    missing = [int(code) for code in np.flatnonzero(hits == 0)]
    worst = float(np.max(np.abs(dnl[1:-1])))
    return dnl, missing, worst


def read_codes(path):
    """One integer code a line, with no blank lines."""
    codes = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            try:
                codes.append(int(line))
            except ValueError:
                raise ValueError(f"line {number} is not an integer code: {line.rstrip()!r}") from None
    return np.array(codes, dtype=np.int64)


def main():
    parser = argparse.ArgumentParser(description="DNL and missing codes of a sine-histogram record")
    parser.add_argument("codes", help="text file of output codes, one a line")
    parser.add_argument("--bits", type=int, default=6, help="converter resolution")
    parser.add_argument("--dnl-out", help="file for the DNL of each inner code")
    args = parser.parse_args()

    # Read and measure the record
    print(f"histogram: reading {args.codes}")
    try:
        codes = read_codes(args.codes)
        dnl, missing, worst = sine_histogram_dnl(codes, args.bits)
    except (OSError, ValueError) as error:
        sys.exit(f"histogram: {args.codes}: {error}")
    print(f"histogram: {codes.size} samples, {2 ** args.bits} codes")
    if missing:
        print(f"histogram: missing {', '.join(str(code) for code in missing)}")

    # Write the DNL of each inner code
    if args.dnl_out:
        inner = np.arange(1, 2 ** args.bits - 1)
        np.savetxt(args.dnl_out, np.column_stack([inner, dnl[inner]]), fmt=["%d", "%.6f"], header="code dnl_lsb")
        print(f"histogram: wrote {args.dnl_out}")

    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
