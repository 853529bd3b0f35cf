"""Output codes read back from a whole-converter run"""

import numpy as np

BITS = 6


def read_codes(path, vdd, period_ns=25.0, extra=0):
    """Codes and ready flags at each rising clock edge, from ngspice wrdata columns.

    The file holds (time, value) pairs for code0 to code5, then ready, then
    `extra` analog columns, sampled on the rising edges, where the outputs
    registered on the falling edge before are steady. Returns (clocks, codes,
    ready, analog), clocks counted from 1.
    """
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * (BITS + 1 + extra):
        raise ValueError(f"{path}: expected {2 * (BITS + 1 + extra)} columns, found {table.shape[1]}")
    times = table[:, 0]
    analog = table[:, 2 * (BITS + 1) + 1::2]
    levels = table[:, 1:2 * (BITS + 1):2]
    if not np.all(np.isfinite(levels)):
        raise ValueError(f"{path}: a level is not a number")

    # Refuse a level that sits between the rails
    undecided = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if undecided.any():
        row, column = np.argwhere(undecided)[0]
        raise ValueError(f"{path}: output {column} is at {levels[row, column]:.3f} V at {times[row] * 1e9:.2f} ns")
    bits = (levels > vdd / 2).astype(int)
    codes = bits[:, :BITS] @ (1 << np.arange(BITS))
    clocks = np.rint(times * 1e9 / period_ns).astype(int)
    return clocks, codes, bits[:, BITS], analog


def window(clocks, codes, ready, first, count):
    """The codes of clocks first to first + count - 1, all of which must have ready high."""
    chosen = (clocks >= first) & (clocks < first + count)
    if chosen.sum() != count:
        raise ValueError(f"expected {count} codes from clock {first}, found {chosen.sum()}")
    if not ready[chosen].all():
        raise ValueError(f"ready is low at clock {clocks[chosen][~ready[chosen].astype(bool)][0]}")
    return codes[chosen]
