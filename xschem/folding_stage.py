#!/usr/bin/env python3
"""Folding stage schematic generator"""

import sys

from sheet import Drawing

# Device sizes
PAIR = dict(model="nfet_01v8_lvt", w=36, l=1.2, nf=4)
TAIL = dict(model="nfet_01v8", w=7.5, l=7.5, nf=2)
RESET = dict(model="pfet_01v8_lvt", w=4, l=0.35, nf=1)
RESET_COARSE = dict(model="pfet_01v8_lvt", w=0.42, l=4, nf=1)
LOAD = dict(w=4, l=96)
SEGMENT = dict(w=1, l=29.6)
COARSE = dict(w=1, l=36)

FOLDER_CELLS = [
    [-16, 0, 16, 32, 48, 64, 80],
    [-12, 4, 20, 36, 52, 68],
    [-8, 8, 24, 40, 56, 72],
    [-4, 12, 28, 44, 60, 76],
]
COARSE_TRANSITIONS = [16, 32, 48]
BALANCE_TAP = "r17"

WIRE_INPUT = "100f"
WIRE_FOLDER = "40f"
WIRE_INTERPOLATION = "15f"
WIRE_COARSE = "15f"

PAIR_WHY = ("43 um2 for 0.84 mV Vt sigma; larger, the common source that the 9 uA tail discharges lags "
            "a full-scale step past the track at ss, 85 C. W/L 30 keeps 4.5 uA near weak inversion for gm")
TAIL_WHY = "same device as the bias diode, 1:1 of 9 uA. W/L 1 puts gm/I near 7 per volt for current matching, L 7.5 for output resistance"
BALANCE_WHY = "copy of a cell, so the balancing current and drain load match"
LOAD_WHY = "about 8 kohm, 0.5 V drop at 63 uA for gain, low enough to settle by the strobe at ss, 85 C; 384 um2 for 0.1 % matching"
SEGMENT_WHY = "9.9 kohm, a string of four is 5 RL so the folder gain is kept"
COARSE_WHY = "12 kohm, above RL so the coarse signal crosses once"
RESET_WHY = "shorts the pair while the hold tracks, 3.8 kohm at ss_cold, so each hold settles from zero"
RESET_COARSE_WHY = ("about 200 kohm, far above 2 Rc: a coarse pair settles through Rc within the hold, and a hard "
                    "short would take the coarse cell's current out of F0 and leave F0 slow to recover")

# Drawing grid
COLUMN_PITCH = 1400
CELL_PITCH = 340
TOP = 300


def tap(level):
    return f"r{12 + level}"


def folder_net(folder, polarity):
    return f"s{4 * folder}{polarity}"


def is_rising(folder, transition):
    return ((transition - 4 * folder) // 16) % 2 == 0


def balance_side(folder):
    """Load that takes the balancing current.

    Below every cell the rising cells load the p side and the falling cells the
    n side, and the folder must sit on the side opposite to its first step.
    """
    cells = FOLDER_CELLS[folder]
    excess = sum(-1 if is_rising(folder, j) else 1 for j in cells)
    wanted = -1 if is_rising(folder, cells[0]) else 1
    return "n" if excess + 1 == wanted else "p"


def port_names():
    names = ["inp", "inn"] + [f"r{k}" for k in range(25)] + [f"tail{f}" for f in range(4)]
    for index in range(16):
        names += [f"s{index}p", f"s{index}n"]
    for index in range(3):
        names += [f"c{index}p", f"c{index}n"]
    return names + ["rstb", "vdd", "vss"]


class Folder:
    """One folder drawn as a column: loads on top, cells below, output buses at the left."""

    def __init__(self, sheet, index):
        self.sheet = sheet
        self.index = index
        self.x = 400 + COLUMN_PITCH * index
        self.bus = {"p": self.x - 200, "n": self.x - 260}
        self.bottom = TOP + 200 + CELL_PITCH * 7

    def loads(self):
        sheet = self.sheet
        y = TOP
        sheet.text(f"Folder F{self.index}, outputs {folder_net(self.index, 'p')} and "
                   f"{folder_net(self.index, 'n')}", self.x - 160, y - 140, size=0.3)
        sheet.wire((self.bus["n"] - 60, y - 70), (self.bus["p"] + 60, y - 70))
        sheet.label("vdd", (self.bus["n"] - 60, y - 70))
        for polarity in "pn":
            x = self.bus[polarity]
            net = folder_net(self.index, polarity)
            pins = sheet.res(f"RL{self.index}{polarity}", x, y, rotation=0, why=LOAD_WHY if polarity == "p" else "",
                             **LOAD)
            sheet.wire(pins["p"], (x, y - 70))
            sheet.label("vss", pins["b"], flip=0)
            sheet.wire(pins["m"], (x, self.bottom + (0 if polarity == "p" else 120)))
            sheet.name(net, (x, y + 80), rotation=3)
            cap = sheet.wire_load(f"Cw_{net}", x + (30 if polarity == "p" else -30), y + 140, WIRE_FOLDER)
            sheet.wire(cap["p"], (cap["p"][0], y + 100), (x, y + 100))
            sheet.label("vss", cap["m"], rotation=1)

    def pair_cell(self, column, high, low, gates, prefix, why, coarse_index=None):
        """Four pair devices on two tails, drains onto rails that reach the buses."""
        sheet = self.sheet
        x0 = self.x
        y0 = TOP + 300 + CELL_PITCH * column
        source_in = f"f{self.index}_cell{column}_source_in"
        source_ref = f"f{self.index}_cell{column}_source_ref"
        roles = ("inp", "rhi", "rlo", "inn")
        drains = (high, low, high, low)
        pins = {}
        for offset, role, gate in zip((0, 150, 330, 480), roles, gates):
            pins[role] = sheet.mos(f"M{prefix}_{role}", PAIR["model"], x0 + offset, y0, PAIR["w"], PAIR["l"],
                                   PAIR["nf"], why=why if role == "inp" else "")
            sheet.label(gate, pins[role]["g"])
            sheet.label("vss", pins[role]["b"], flip=1)

        # Common sources and tails
        for left, right, source, name in (("inp", "rhi", source_in, "tin"), ("rlo", "inn", source_ref, "tref")):
            xs = (pins[left]["s"][0] + pins[right]["s"][0]) // 2
            sheet.wire(pins[left]["s"], pins[right]["s"])
            tail = sheet.mos(f"M{prefix}_{name}", TAIL["model"], xs - 20, y0 + 130, TAIL["w"], TAIL["l"], TAIL["nf"],
                             why=TAIL_WHY if name == "tin" and column == 0 else "")
            sheet.wire((xs, pins[left]["s"][1]), tail["d"])
            sheet.name(source, (xs, pins[left]["s"][1]))
            sheet.label(f"tail{self.index}", tail["g"])
            sheet.label("vss", tail["s"], rotation=1)
            sheet.label("vss", tail["b"], flip=1)

        # Drain rails, high side on the upper one
        rail_high, rail_low = y0 - 90, y0 - 60
        for role, rail in (("inp", rail_high), ("rlo", rail_high), ("rhi", rail_low), ("inn", rail_low)):
            sheet.wire(pins[role]["d"], (pins[role]["d"][0], rail))
        high_end = (pins["rlo"]["d"][0], rail_high)
        low_end = (pins["inn"]["d"][0], rail_low)
        if coarse_index is None:
            sheet.wire(high_end, (self.bus[high[-1]], rail_high))
            sheet.wire(low_end, (self.bus[low[-1]], rail_low))
            return

        # Coarse cells reach the folder buses through Rc
        for end, rail, drain, bus_net in ((high_end, rail_high, f"c{coarse_index}n", high),
                                          (low_end, rail_low, f"c{coarse_index}p", low)):
            resistor = sheet.res(f"Rc{coarse_index}{drain[-1]}", x0 - 90, rail, rotation=1,
                                 why=COARSE_WHY if rail == rail_high else "", **COARSE)
            sheet.wire(end, resistor["p"])
            sheet.wire(resistor["m"], (self.bus[bus_net[-1]], rail))
            sheet.label("vss", resistor["b"], rotation=3)
            sheet.name(drain, (x0 - 20, rail))
            cap = sheet.wire_load(f"Cw_{drain}", x0 + 640 + (80 if rail == rail_high else 0), y0 - 20,
                                  WIRE_COARSE)
            sheet.label(drain, cap["p"], rotation=3)
            sheet.label("vss", cap["m"], rotation=1)

    def cells(self):
        cells = FOLDER_CELLS[self.index]
        for column, transition in enumerate(cells):
            level = (transition - 32) // 4
            rising = is_rising(self.index, transition)
            high = folder_net(self.index, "n" if rising else "p")
            low = folder_net(self.index, "p" if rising else "n")
            y0 = TOP + 300 + CELL_PITCH * column
            self.sheet.text(f"F{self.index} cell j = {transition}", self.x + 620, y0 - 100, size=0.25)
            coarse = COARSE_TRANSITIONS.index(transition) if transition in COARSE_TRANSITIONS else None
            self.pair_cell(column, high, low, ("inp", tap(level), tap(-level), "inn"),
                           f"{self.index}_{column}", PAIR_WHY if column == 0 else "", coarse)
        if len(cells) % 2 == 0:
            on = folder_net(self.index, balance_side(self.index))
            off = folder_net(self.index, "p" if balance_side(self.index) == "n" else "n")
            column = len(cells)
            y0 = TOP + 300 + CELL_PITCH * column
            self.sheet.text(f"F{self.index} balancing cell", self.x + 620, y0 - 100, size=0.25)
            self.pair_cell(column, on, off, (BALANCE_TAP, "r0", BALANCE_TAP, "r0"), f"{self.index}_{column}",
                           BALANCE_WHY)


def strings(sheet, folders):
    """Four segments per polarity from each folder to the next, F3 closing on F0 swapped."""
    for start in range(4):
        for polarity, row in (("p", 0), ("n", 120)):
            y = folders[0].bottom + row
            x_from = folders[start].bus[polarity]
            if start < 3:
                x_to = folders[start + 1].bus[polarity]
                last = None
            else:
                x_to = x_from + COLUMN_PITCH - 200
                last = f"s0{'n' if polarity == 'p' else 'p'}"
            step = (x_to - x_from) // 4
            nodes = [folder_net(start, polarity)] + [f"s{4 * start + k}{polarity}" for k in range(1, 4)]
            x = x_from
            for segment in range(4):
                centre = x + step // 2
                resistor = sheet.res(f"Rs{start}{polarity}{segment}", centre, y, rotation=1,
                                     why=SEGMENT_WHY if start == 0 and segment == 0 and polarity == "p" else "",
                                     **SEGMENT)
                left, right = sorted((resistor["p"], resistor["m"]))
                sheet.wire((x, y), left)
                sheet.label("vss", resistor["b"], rotation=1)
                x = x + step
                sheet.wire(right, (x, y))
                if segment < 3:
                    net = nodes[segment + 1]
                    sheet.name(net, (x, y))
                    cap = sheet.wire_load(f"Cw_{net}", x, y + 60, WIRE_INTERPOLATION)
                    sheet.wire((x, y), cap["p"])
                    sheet.label("vss", cap["m"], rotation=1)
            if last:
                sheet.label(last, (x, y), flip=1)


def main(path):
    sheet = Drawing("Folding stage (generated by xschem/folding_stage.py, edit the generator and not this file)")
    sheet.text("Four folders of seven differential-difference cells, 4x resistive interpolation between "
               "folders, three coarse signals from F0", 0, -60, size=0.3)

    # Ports at the left edge, in subcircuit order
    for index, name in enumerate(port_names()):
        direction = "out" if name[0] in "sc" else "in"
        if name in ("vdd", "vss"):
            direction = "inout"
        point = (-400 - 300 * (index // 45), 40 * (index % 45))
        sheet.pin(name, direction, point)
        sheet.wire(point, (point[0] + 60, point[1]))
        sheet.label(name, (point[0] + 60, point[1]), flip=1)

    # Input line estimates
    for offset, net in enumerate(("inp", "inn")):
        cap = sheet.wire_load(f"Cw_{net}", -400 + 100 * offset, 1900, WIRE_INPUT)
        sheet.label(net, cap["p"], rotation=3)
        sheet.label("vss", cap["m"], rotation=1)

    folders = [Folder(sheet, index) for index in range(4)]
    for folder in folders:
        folder.loads()
        folder.cells()
    sheet.text("Interpolation strings: S(4k+1) to S(4k+3) between folders Fk and Fk+1", 400,
               folders[0].bottom + 240, size=0.3)
    strings(sheet, folders)

    # Reset switches across every comparator input pair
    y = folders[0].bottom + 480
    sheet.text("Output reset: each pair is shorted while the hold tracks (rstb low)", 400, y - 100, size=0.3)
    pairs = [(f"s{index}p", f"s{index}n") for index in range(16)] + [(f"c{index}p", f"c{index}n") for index in range(3)]
    for column, (plus, minus) in enumerate(pairs):
        size = RESET_COARSE if plus.startswith("c") else RESET
        why = RESET_WHY if column == 0 else RESET_COARSE_WHY if plus == "c0p" else ""
        pins = sheet.mos(f"Mrst_{plus[:-1]}", size["model"], 400 + 240 * column, y, size["w"], size["l"],
                         size["nf"], why=why)
        sheet.label(plus, pins["s"], rotation=3)
        sheet.label(minus, pins["d"], rotation=1)
        sheet.label("rstb", pins["g"])
        sheet.label("vdd", pins["b"], flip=1)
    sheet.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: folding_stage.py OUTPUT.sch")
    main(sys.argv[1])
