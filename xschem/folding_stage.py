#!/usr/bin/env python3
"""Folding stage schematic generator."""

import sys

# Geometry and values
PAIR = dict(model="nfet_01v8_lvt", W=30, L=1, nf=4)
TAIL = dict(model="nfet_01v8", W=16, L=2.5, nf=4)
LOAD = dict(W=2, L=60)
SEGMENT = dict(W=1, L=37)
COARSE = dict(W=1, L=45)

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

PAIR_NOTE = "30 um2 for about 1 mV Vt sigma, W/L 30 keeps 4 uA in weak inversion for gm"
TAIL_NOTE = "same device as the bias diode, 1:1 mirror of 8 uA, L 2.5 for output resistance"
BALANCE_NOTE = "copy of a cell pair so the balancing current and drain load match"
LOAD_NOTE = "about 10 kohm, 0.56 V drop at 56 uA for gain, 120 um2 for 0.2 % matching"
SEGMENT_NOTE = "12.4 kohm, string of four is 5 RL so the folder gain is kept"
COARSE_NOTE = "15 kohm, above RL so the coarse signal crosses once"
RESET = dict(model="pfet_01v8_lvt", W=4, L=0.35, nf=1)
RESET_NOTE = "shorts the pair while the hold tracks, 3.8 kohm at ss_cold, so each hold settles from zero"

MOS_JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


def tap(level):
    return f"r{12 + level}"


def folder_net(folder, polarity):
    return f"s{4 * folder}{polarity}"


def is_rising(folder, transition):
    return ((transition - 4 * folder) // 16) % 2 == 0


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, body, x, y, size=0.4):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, rotation=0, flip=0):
        self.label_count += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} {rotation} {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy, net)
        if dx < 0:
            self.label(x + dx, y + dy, net, 0, 0)
        elif dx > 0:
            self.label(x + dx, y + dy, net, 0, 1)
        elif dy < 0:
            self.label(x + dx, y + dy, net, 3, 0)
        else:
            self.label(x + dx, y + dy, net, 1, 0)

    def pin(self, kind, x, y, net, index):
        flip = 1 if kind == "opin" else 0
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{index} lab={net}}}")

    def mos(self, x, y, name, device, drain, gate, source, note, body="vss"):
        props = (f"name={name}\nL={device['L']}\nW={device['W']}\nnf={device['nf']}\nmult=1\n"
                 f"{MOS_JUNCTIONS}\nmodel={device['model']}\nspiceprefix=X\n"
                 f"comment=\"{note}\"")
        self.lines.append(f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 {{{props}}}")
        self.stub(x + 20, y - 30, 0, -20, drain)
        self.stub(x - 20, y, -20, 0, gate)
        self.stub(x + 20, y + 30, 0, 20, source)
        self.stub(x + 20, y, 20, 0, body)

    def resistor(self, x, y, name, size, plus, minus, note):
        props = (f"name={name}\nW={size['W']}\nL={size['L']}\nmodel=res_high_po\n"
                 f"spiceprefix=X\nmult=1\ncomment=\"{note}\"")
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{{props}}}")
        self.stub(x, y - 30, 0, -20, plus)
        self.stub(x, y + 30, 0, 20, minus)
        self.stub(x - 20, y, -20, 0, "vss")

    def wire_load(self, x, y, name, net, value):
        props = f"name={name}\nvalue={value}\nm=1\ncomment=\"estimated wire load\""
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{{props}}}")
        self.stub(x, y - 30, 0, -20, net)
        self.stub(x, y + 30, 0, 20, "vss")

    def write(self, path):
        header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as handle:
            handle.write("\n".join(header + self.lines) + "\n")


def port_names():
    names = ["inp", "inn"] + [f"r{k}" for k in range(25)] + [f"tail{f}" for f in range(4)]
    for index in range(16):
        names += [f"s{index}p", f"s{index}n"]
    for index in range(3):
        names += [f"c{index}p", f"c{index}n"]
    return names + ["rstb", "vdd", "vss"]


def add_cell(sheet, x, y, folder, column, transition):
    """One differential-difference cell, drains crossed onto the folder loads."""
    level = (transition - 32) // 4
    prefix = f"{folder}_{column}"
    source_in = f"f{folder}_cell{column}_source_in"
    source_ref = f"f{folder}_cell{column}_source_ref"

    # Pick the drains that take current above the transition
    rising = is_rising(folder, transition)
    high = folder_net(folder, "n" if rising else "p")
    low = folder_net(folder, "p" if rising else "n")
    if transition in COARSE_TRANSITIONS:
        index = COARSE_TRANSITIONS.index(transition)
        high_drain, low_drain = f"c{index}n", f"c{index}p"
    else:
        high_drain, low_drain = high, low

    sheet.text(f"F{folder} j={transition}", x - 40, y - 130, 0.3)
    sheet.mos(x, y, f"M{prefix}_inp", PAIR, high_drain, "inp", source_in, PAIR_NOTE)
    sheet.mos(x + 140, y, f"M{prefix}_rhi", PAIR, low_drain, tap(level), source_in, PAIR_NOTE)
    sheet.mos(x + 280, y, f"M{prefix}_rlo", PAIR, high_drain, tap(-level), source_ref, PAIR_NOTE)
    sheet.mos(x + 420, y, f"M{prefix}_inn", PAIR, low_drain, "inn", source_ref, PAIR_NOTE)
    sheet.mos(x + 70, y + 140, f"M{prefix}_tin", TAIL, source_in, f"tail{folder}", "vss", TAIL_NOTE)
    sheet.mos(x + 350, y + 140, f"M{prefix}_tref", TAIL, source_ref, f"tail{folder}", "vss", TAIL_NOTE)

    # Coarse cells reach the folder loads through Rc
    if transition in COARSE_TRANSITIONS:
        sheet.resistor(x + 560, y - 60, f"Rc{index}n", COARSE, high, high_drain, COARSE_NOTE)
        sheet.resistor(x + 560, y + 100, f"Rc{index}p", COARSE, low, low_drain, COARSE_NOTE)
        sheet.wire_load(x + 640, y - 60, f"Cw_c{index}n", high_drain, WIRE_COARSE)
        sheet.wire_load(x + 640, y + 100, f"Cw_c{index}p", low_drain, WIRE_COARSE)


def balance_side(folder):
    """Load that takes the balancing current.

    Below every cell the rising cells load the p side and the falling cells the
    n side, and the folder must sit on the side opposite to its first step.
    """
    cells = FOLDER_CELLS[folder]
    excess = sum(-1 if is_rising(folder, j) else 1 for j in cells)
    wanted = -1 if is_rising(folder, cells[0]) else 1
    return "n" if excess + 1 == wanted else "p"


def add_balance(sheet, x, y, folder, column):
    prefix = f"{folder}_{column}"
    on = folder_net(folder, balance_side(folder))
    off = folder_net(folder, "p" if balance_side(folder) == "n" else "n")
    source_in = f"f{folder}_cell{column}_source_in"
    source_ref = f"f{folder}_cell{column}_source_ref"
    sheet.text(f"F{folder} balancing cell", x - 40, y - 130, 0.3)
    sheet.mos(x, y, f"M{prefix}_inp", PAIR, on, BALANCE_TAP, source_in, BALANCE_NOTE)
    sheet.mos(x + 140, y, f"M{prefix}_rhi", PAIR, off, "r0", source_in, BALANCE_NOTE)
    sheet.mos(x + 280, y, f"M{prefix}_rlo", PAIR, on, BALANCE_TAP, source_ref, BALANCE_NOTE)
    sheet.mos(x + 420, y, f"M{prefix}_inn", PAIR, off, "r0", source_ref, BALANCE_NOTE)
    sheet.mos(x + 70, y + 140, f"M{prefix}_tin", TAIL, source_in, f"tail{folder}", "vss", TAIL_NOTE)
    sheet.mos(x + 350, y + 140, f"M{prefix}_tref", TAIL, source_ref, f"tail{folder}", "vss", TAIL_NOTE)


def interpolation_nodes(start, polarity):
    """Nodes of one string, from folder start to the next folder (F3 ends on inverted F0)."""
    nodes = [f"s{4 * start + step}{polarity}" for step in range(4)]
    if start == 3:
        nodes.append(f"s0{'n' if polarity == 'p' else 'p'}")
    else:
        nodes.append(f"s{4 * start + 4}{polarity}")
    return nodes


def build():
    sheet = Sheet()
    sheet.text("Generated by xschem/folding_stage.py, edit the generator and not this file", 0, -500, 0.5)
    sheet.text("Folding stage: four folders of seven cells, 4x resistive interpolation, three coarse signals", 0, -440)

    # Ports in subcircuit order
    for index, name in enumerate(port_names()):
        kind = "opin" if name[0] in "sc" else "ipin"
        if name in ("vdd", "vss"):
            kind = "iopin"
        column, row = divmod(index, 25)
        x, y = -1200 + 200 * column, 40 * row
        sheet.pin(kind, x, y, name, index + 1)

    # Notes on values
    notes = [
        "Estimated wire loads: 100 fF per input line (runs past 25 cells), 40 fF per folder output,",
        "15 fF per interpolation node and coarse node (short run to the comparator).",
        f"Balancing cells steer to {BALANCE_TAP}, not r24. A steered cell's tail current rises with its",
        "source level, and this level matches the mean of the steered cells, so the balancing current",
        "does not shift the folder crossings.",
    ]
    for row, note in enumerate(notes):
        sheet.text(note, -1200, 1100 + 40 * row, 0.3)

    # Input line estimates
    sheet.wire_load(-1100, 1400, "Cw_inp", "inp", WIRE_INPUT)
    sheet.wire_load(-1000, 1400, "Cw_inn", "inn", WIRE_INPUT)

    row_pitch = 600
    cell_pitch = 760
    for folder, cells in enumerate(FOLDER_CELLS):
        y = folder * row_pitch
        sheet.text(f"Folder F{folder} (outputs s{4 * folder}p, s{4 * folder}n)", 0, y - 200, 0.4)

        # Loads and folder output estimates
        for side, polarity in enumerate("pn"):
            net = folder_net(folder, polarity)
            sheet.resistor(100 + 100 * side, y, f"RL{folder}{polarity}", LOAD, "vdd", net, LOAD_NOTE)
            sheet.wire_load(320 + 100 * side, y, f"Cw_s{4 * folder}{polarity}", net, WIRE_FOLDER)

        # Cells and balancing cell
        for column, transition in enumerate(cells):
            add_cell(sheet, 600 + cell_pitch * column, y, folder, column, transition)
        if len(cells) % 2 == 0:
            add_balance(sheet, 600 + cell_pitch * len(cells), y, folder, len(cells))

    # Interpolation strings
    y0 = 4 * row_pitch
    sheet.text("Interpolation: four segments per string, F3 closes on F0 swapped", 0, y0 - 100, 0.4)
    for start in range(4):
        for side, polarity in enumerate("pn"):
            nodes = interpolation_nodes(start, polarity)
            x = 100 + 1000 * start + 500 * side
            for step in range(4):
                sheet.resistor(x + 100 * step, y0, f"Rs{start}{polarity}{step}", SEGMENT,
                               nodes[step], nodes[step + 1], SEGMENT_NOTE)
            for step in range(1, 4):
                sheet.wire_load(x + 100 * step - 50, y0 + 200, f"Cw_{nodes[step]}", nodes[step],
                                WIRE_INTERPOLATION)
    # Reset switches across every comparator input pair
    y1 = y0 + 600
    sheet.text("Output reset: each pair is shorted while the hold tracks (rstb low)", 0, y1 - 100, 0.4)
    pairs = [(f"s{index}p", f"s{index}n") for index in range(16)] + [(f"c{index}p", f"c{index}n") for index in range(3)]
    for column, (plus, minus) in enumerate(pairs):
        sheet.mos(100 + 140 * column, y1, f"Mrst_{plus[:-1]}", RESET, plus, "rstb", minus, RESET_NOTE, body="vdd")
    return sheet


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: folding_stage.py OUTPUT.sch")
    build().write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
