#!/usr/bin/env python3
"""bias schematic generator"""

import sys

from sheet import JUNCTIONS, Drawing

# PMOS mirror finger, 4 uA at tt, and the tail lines' wider finger, 4.5 uA
PW, PL = 1.4, 0.7
LW = 1.75
# folder tail device, 9 uA at tt
TW, TL, TNF = 7.5, 7.5, 2
# boost gear: copies of each diode branch added while starting
GEAR = 11
# Logic pull-ups; QUIET where the PMOS is off in power-down, because L 0.15 leaks
# about 37 nA at ff_hot and L 0.3 a few pA
NORMAL, QUIET = (0.84, 0.15), (0.84, 0.3)

# Upper row: rails, device rows and tracks
VDD_A, VSS_A = -700, 700
PMOS_A, NMOS_A = -600, 600
PGATE, BOOST_GATE, ENABLE = -520, -480, -440
ENABLE_N, BOOST, BOOST_N, BOOST_LATE_N = 400, 440, 480, 520

# Channel between the rows
LATE_RUN, LATE_N_RUN, BOOST_RUN, BOOST_N_RUN, ENABLE_RUN, KICK_RUN, TAIL_RUN, GOOD_RUN = (
    800, 840, 880, 920, 960, 1000, 1040, 1060)

# Lower row: rails, device rows and tracks
VDD_B, VSS_B = 1100, 1900
PMOS_B, NMOS_B = 1200, 1800
PGATE_B, KICK_N_B = 1280, 1320

# Sheet edges and tail line columns
LEFT, RIGHT = -1100, 5100
LINE_X, LINE_PITCH = 2300, 700

# Three-terminal symbols, the body named by an attribute
SYMBOL = {
    "nfet_01v8": "sky130_fd_pr/nfet3_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet3_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet3_01v8.sym",
    "pfet_01v8_lvt": "sky130_fd_pr/pfet3_01v8_lvt.sym",
}


class BiasSheet(Drawing):
    """The bias sheet: three-terminal devices, headings and inverters on rails."""

    def __init__(self, title):
        super().__init__()
        self.text(title, LEFT, -1000, size=0.6)

    def heading(self, words, x, y):
        self.text(words, x, y, size=0.5)

    def port(self, net, point, direction):
        self.pin(net, {"in": "in", "out": "out", "supply": "inout"}[direction], point)

    def mos(self, name, model, x, y, w, l, nf=1, flip=False, count=1, why="", at=None):
        """A transistor, or count separate instances of one geometry drawn once."""
        kind = "pfet" if model.startswith("pfet") else "nfet"
        label = f"{name}[{count - 1}:0]" if count > 1 else name
        body = "vdd" if kind == "pfet" else "vss"
        attributes = f"name={label} W={w} L={l} nf={nf} mult=1 body={body} {JUNCTIONS} model={model} spiceprefix=X"
        return self._place(SYMBOL[model], kind, x, y, 0, int(flip), attributes, why, at or (x + 110, y + 30))

    def res(self, name, x, y, w, l, why="", at=None):
        pins = super().res(name, x, y, w, l, why=why)
        return pins.p, pins.m, pins.b

    def mim(self, name, x, y, w, l, why="", at=None):
        pins = super().mim(name, x, y, w, l, why=why)
        return pins.p, pins.m

    def inverter(self, name, x, y, rails, n=(0.42, 0.15), p=(0.84, 0.15), why="", at=None):
        """A CMOS inverter with its input on the left and output on the right."""
        top, bottom = rails
        up = self.mos(f"{name}P", "pfet_01v8", x, y - 70, w=p[0], l=p[1])
        down = self.mos(f"{name}N", "nfet_01v8", x, y + 70, w=n[0], l=n[1])
        self.wire(up.g, down.g)
        self.wire(up.d, down.d)
        self.wire(up.s, (x + 20, top))
        self.wire(down.s, (x + 20, bottom))
        if why:
            self.text(why, *(at or (x - 50, y + 120)))
        return (x - 20, y), (x + 20, y)

    def chain(self, stages, x, y, rails, pitch=160):
        """Inverters in a row, each (name, output net, PMOS size) driving the next."""
        first = last = None
        for index, (name, net, p) in enumerate(stages):
            inp, out = self.inverter(name, x + index * pitch, y, rails, p=p)
            if last:
                self.wire(last, inp)
                self.name(previous, (last[0] + 60, y))
            first = first or inp
            last, previous = out, net
        return first, last


def frame(sheet):
    """Pins at the edges, rails of both rows and the long tracks."""
    sheet.port("en", (LEFT, -100), "in")
    for line in range(4):
        sheet.port(f"tail{line}", (RIGHT, 160 + 40 * line), "out")
    sheet.port("bias_good", (RIGHT, GOOD_RUN), "out")
    sheet.port("vdd", (LEFT, VDD_A), "supply")
    sheet.port("vss", (LEFT, VSS_A), "supply")

    # Rails
    end = RIGHT - 100
    sheet.wire((LEFT, VDD_A), (end, VDD_A))
    sheet.wire((LEFT, VSS_A), (end, VSS_A))
    sheet.wire((LEFT + 100, VDD_A), (LEFT + 100, VDD_B), (end, VDD_B))
    sheet.wire((LEFT + 60, VSS_A), (LEFT + 60, VSS_B), (end, VSS_B))

    # Tracks of the upper row
    last = LINE_X + 3 * LINE_PITCH
    sheet.wire((-470, PGATE), (last - 20, PGATE))
    sheet.name("pgate", (1300, PGATE))
    sheet.wire((1820, BOOST_GATE), (last + 320, BOOST_GATE))
    sheet.name("boost_gate", (2150, BOOST_GATE))
    sheet.wire((1640, BOOST), (last + 240, BOOST))
    sheet.name("boost", (2100, BOOST))
    sheet.wire((1600, BOOST_N), (last - 120, BOOST_N))
    sheet.name("boost_n", (2100, BOOST_N))
    sheet.wire((1560, BOOST_LATE_N), (last + 480, BOOST_LATE_N))
    sheet.name("boost_late_n", (2100, BOOST_LATE_N))


def enable(sheet):
    """Enable inverter, en and en_n tracks."""
    x = -800
    sheet.heading("enable", x - 60, -800)
    inp, out = sheet.inverter("MEN", x, -100, (VDD_A, VSS_A), why="minimum, drives every clamp", at=(x - 80, 20))
    sheet.wire((LEFT, -100), inp)
    sheet.wire((-900, -100), (-900, ENABLE), (1520, ENABLE), (1520, ENABLE_RUN))
    sheet.wire(out, (-740, -100), (-740, ENABLE_N), (LINE_X + 3 * LINE_PITCH + 140, ENABLE_N))
    sheet.name("en_n", (-740, 200))


def startup(sheet):
    """Kick the core out of its zero-current state."""
    x = -450
    sheet.heading("start-up", x - 60, -800)

    # Sense core current against about 1 uA
    sense = sheet.mos("MRD", "pfet_01v8", x, PMOS_A, w=2 * PW, l=PL, nf=2, why="copy of MP1, trips near 12% of 8 uA")
    sheet.wire(sense.s, (x + 20, VDD_A))
    sheet.wire(sense.g, (x - 20, PGATE))
    cascode = sheet.mos("MRC2", "nfet_01v8", x, -150, w=0.42, l=0.15, why="cascode hides the long stack")
    sheet.wire(sense.d, cascode.d)
    sheet.name("running", (x + 20, -360))
    stack = [cascode]
    for index in range(3):
        device = sheet.mos(f"MRN{index}", "nfet_01v8", x, -50 + 100 * index, w=0.42, l=19,
                           why="L 19, 1 uA in series" if index == 1 else "")
        sheet.wire(stack[-1].s, device.d)
        sheet.name(f"stack{index}", (x + 20, -100 + 100 * index))
        sheet.wire(device.g, (x - 60, device.g[1]))
        stack.append(device)
    sheet.wire(cascode.g, (x - 60, cascode.g[1]))
    sheet.wire((x - 60, stack[-1].g[1]), (x - 60, VDD_A))
    sheet.wire(stack[-1].s, (x + 20, VSS_A))

    # Turn the sense node into kick and kick_n
    sheet.wire((x + 20, -300), (x + 100, -300), (x + 100, -20), (x + 280, -20))
    sheet.chain([("MKI1", "kick", NORMAL), ("MKI2", "kick_n", QUIET)], x + 300, -20, (VDD_A, VSS_A), pitch=160)
    sheet.text("kick high while the core is off, MKI2 L 0.3", x + 240, 130)
    kick_n = (x + 480, -20)

    # Pull pgate down through the enable switch
    switch = sheet.mos("MSE", "nfet_01v8", x + 600, 240, w=0.42, l=0.15, why="minimum, opens when off",
                       at=(x + 400, 180))
    sink = sheet.mos("MSU", "nfet_01v8", x + 750, NMOS_A, w=0.42, l=1, why="L 1 limits the pull to about 50 uA",
                     at=(x + 780, 560))
    sheet.wire(switch.d, (x + 620, PGATE))
    sheet.wire(switch.g, (x + 580, ENABLE))
    sheet.wire(switch.s, (x + 620, 330), (x + 770, 330), sink.d)
    sheet.name("inject", (x + 700, 330))
    sheet.wire(sink.s, (x + 770, VSS_A))
    sheet.wire((x + 380, -20), (x + 380, 300), (x + 710, 300), (x + 710, NMOS_A), sink.g)

    # Charge ngate through the enable switch
    gate = sheet.mos("MSP1", "pfet_01v8", x + 900, PMOS_A, w=2, l=0.3, why="L 0.3 leaks little when off",
                   at=(x + 700, -680))
    charger = sheet.mos("MSP2", "pfet_01v8", x + 900, -200, w=2, l=0.5, why="about 100 uA, MN1 clamps ngate",
                        at=(x + 960, -140))
    sheet.wire(gate.s, (x + 920, VDD_A))
    sheet.wire(gate.d, charger.s)
    sheet.name("charge", (x + 920, -400))
    sheet.wire(gate.g, (x + 840, PMOS_A), (x + 840, ENABLE_N))
    sheet.wire(kick_n, (x + 540, -20), (x + 540, -200), charger.g)
    sheet.name("kick_n", (x + 540, -120))
    sheet.wire(charger.d, (x + 920, 150))

    # kick_n down to the bias_good comparator
    sheet.wire((x + 540, -20), (x + 540, KICK_RUN), (-310, KICK_RUN))


def core(sheet):
    """Beta multiplier, 8 uA in each branch."""
    x = 850
    sheet.heading("beta-multiplier core", x - 220, -800)

    # PMOS mirror, MP2 the diode on pgate
    mp2 = sheet.mos("MP2", "pfet_01v8", x + 40, PMOS_A, w=2 * PW, l=PL, nf=2, flip=True, why="two fingers, 8 uA",
                    at=(x - 140, -560))
    mp1 = sheet.mos("MP1", "pfet_01v8", x + 200, PMOS_A, w=2 * PW, l=PL, nf=2, why="two fingers, 8 uA")
    sheet.wire(mp2.s, (x + 20, VDD_A))
    sheet.wire(mp1.s, (x + 220, VDD_A))
    sheet.wire(mp2.g, mp1.g)
    sheet.wire((x + 120, PMOS_A), (x + 120, PGATE))
    sheet.wire(mp2.d, (x + 20, PGATE))

    # NMOS pair, eight copies of MN1 over R1
    mn2 = sheet.mos("MN2_", "nfet_01v8", x + 40, 200, w=20, l=0.5, nf=4, flip=True, count=8,
                    why="8 copies of MN1, n Vt ln 8 across R1", at=(x - 330, 260))
    mn1 = sheet.mos("MN1", "nfet_01v8", x + 200, 200, w=20, l=0.5, nf=4,
                    why="W/L 40 keeps 8 uA near weak inversion", at=(x + 310, 260))
    sheet.wire((x + 20, PGATE), mn2.d)
    sheet.wire(mn2.g, mn1.g)
    sheet.wire(mp1.d, mn1.d)
    sheet.wire((x + 220, 130), (x + 140, 130), (x + 140, 200))
    top, bottom, body = sheet.res("R1", x + 20, 300, w=0.69, l=19, why="9.3 kOhm sets 8 uA, PTAT over R",
                                  at=(x + 50, 350))
    sheet.wire(body, (x - 40, 300), (x - 40, VSS_A))
    sheet.wire(mn2.s, top)
    sheet.name("core_source", (x + 20, 250))
    sheet.wire(bottom, (x + 20, VSS_A))
    sheet.wire(mn1.s, (x + 220, VSS_A))
    sheet.name("ngate", (x + 220, -100))

    # Clamp both gates when off
    clamp_p = sheet.mos("MCP", "pfet_01v8", x - 250, PMOS_A, w=0.84, l=0.15, why="minimum, pgate to vdd when off",
                        at=(x - 300, -680))
    sheet.wire(clamp_p.s, (x - 230, VDD_A))
    sheet.wire(clamp_p.g, (x - 270, ENABLE))
    sheet.wire(clamp_p.d, (x - 230, PGATE))
    clamp_n = sheet.mos("MCN", "nfet_01v8", x + 400, NMOS_A, w=0.42, l=0.15, why="minimum, ngate to vss when off",
                        at=(x + 430, 560))
    sheet.wire(clamp_n.d, (x + 420, 110), (x + 220, 110))
    sheet.wire(clamp_n.g, (x + 380, ENABLE_N))
    sheet.wire(clamp_n.s, (x + 420, VSS_A))

    # ngate to the start-up charger, pgate to the lower row
    sheet.wire((x + 220, 150), (470, 150))
    sheet.wire((740, PGATE), (740, PGATE_B))


def gear_switch(sheet):
    """Join the gear PMOS gates to pgate while boosting."""
    x = 1800
    sheet.heading("gear gate switch", x - 180, -800)
    switch = sheet.mos("MSWG", "nfet_01v8", x, -250, w=8, l=0.15, why="8 um so boost_gate follows pgate in the kick")
    dummy = sheet.mos("MSGD", "nfet_01v8", x, 0, w=4, l=0.15, why="half of MSWG, cancels its charge")
    pull_up = sheet.mos("MBGU", "pfet_01v8", x + 200, PMOS_A, w=0.84, l=0.15, why="minimum, gear off after isolation",
                        at=(x + 240, -660))
    sheet.wire(switch.d, (x + 20, BOOST_GATE))
    sheet.wire(switch.s, (x + 20, -150), (x - 80, -150))
    sheet.wire((x - 80, PGATE), (x - 80, 30))
    sheet.wire(dummy.d, (x + 20, -30), (x - 80, -30))
    sheet.wire(dummy.s, (x + 20, 30), (x - 80, 30))
    sheet.wire(switch.g, (x - 120, -250), (x - 120, BOOST))
    sheet.wire(dummy.g, (x - 40, 0), (x - 40, BOOST_N))
    sheet.wire(pull_up.s, (x + 220, VDD_A))
    sheet.wire(pull_up.d, (x + 220, BOOST_GATE))
    sheet.wire(pull_up.g, (x + 180, LATE_RUN))
    sheet.name("boost_late", (x + 180, 300))


def tail_line(sheet, line):
    """Diode branch of one tail line and its boost gear."""
    x = LINE_X + line * LINE_PITCH
    gx = x + 340
    first = line == 0
    sheet.heading(f"tail line {line}", x - 60, -800)

    # Diode branch, the same device as a folder tail
    mirror = sheet.mos(f"MPL{line}", "pfet_01v8", x, PMOS_A, w=2 * LW, l=PL, nf=2,
                       why="two fingers of 1.75 um, 9 uA for folder speed" if first else "", at=(x - 160, -560))
    diode = sheet.mos(f"MD{line}", "nfet_01v8", x, NMOS_A, w=TW, l=TL, nf=TNF,
                      why="a folder tail, 1:1 mirror" if first else "", at=(x - 160, 650))
    sheet.wire(mirror.s, (x + 20, VDD_A))
    sheet.wire(mirror.g, (x - 20, PGATE))
    sheet.wire(mirror.d, diode.d)
    sheet.wire(diode.g, (x - 20, 340), (x + 20, 340))
    sheet.wire(diode.s, (x + 20, VSS_A))
    clamp = sheet.mos(f"MLC{line}", "nfet_01v8", x + 160, NMOS_A, w=0.42, l=0.15,
                      why="minimum, to vss when off" if first else "", at=(x + 190, 650))
    sheet.wire(clamp.d, (x + 180, 310), (x + 20, 310))
    sheet.wire(clamp.g, (x + 140, ENABLE_N))
    sheet.wire(clamp.s, (x + 180, VSS_A))

    # Gear, separate copies of the diode branch
    copies = sheet.mos(f"MPB{line}_", "pfet_01v8", gx, PMOS_A, w=2 * LW, l=PL, nf=2, count=GEAR,
                       why=f"{GEAR} copies of MPL" if first else "", at=(gx + 110, -560))
    diodes = sheet.mos(f"ME{line}_", "nfet_01v8", gx, NMOS_A, w=TW, l=TL, nf=TNF, count=GEAR,
                       why=f"{GEAR} copies of MD, each at the density of a tail" if first else "", at=(gx - 40, 650))
    sheet.wire(copies.s, (gx + 20, VDD_A))
    sheet.wire(copies.g, (gx - 20, BOOST_GATE))
    sheet.wire(copies.d, diodes.d)
    sheet.name(f"extra{line}", (gx + 20, -300))
    sheet.wire(diodes.g, (gx - 20, 340), (gx + 20, 340))
    sheet.wire(diodes.s, (gx + 20, VSS_A))
    empty = sheet.mos(f"MEC{line}", "nfet_01v8", gx + 160, NMOS_A, w=0.42, l=0.15,
                      why="minimum, empties the gear" if first else "", at=(gx + 190, 560))
    sheet.wire(empty.d, (gx + 180, 310), (gx + 20, 310))
    sheet.wire(empty.g, (gx + 140, BOOST_LATE_N))
    sheet.wire(empty.s, (gx + 180, VSS_A))

    # Gear switch and its charge dummy
    switch = sheet.mos(f"MSW{line}", "nfet_01v8_lvt", x + 180, -100, w=16, l=0.15, flip=True,
                       why="lvt 16 um, under 0.5 kOhm at ss" if first else "", at=(x + 60, -240))
    sheet.wire(switch.s, (x + 160, -40), (x + 20, -40))
    sheet.wire(switch.d, (x + 160, -160), (gx + 20, -160))
    sheet.wire(switch.g, (x + 240, -100), (x + 240, BOOST))
    dummy = sheet.mos(f"MSD{line}", "nfet_01v8_lvt", x - 100, 100, w=8, l=0.15,
                      why="half of MSW, cancels its charge" if first else "", at=(x - 300, 200))
    sheet.wire(dummy.d, (x - 80, 50), (x + 20, 50))
    sheet.wire(dummy.s, (x - 80, 150), (x + 20, 150))
    sheet.wire(dummy.g, (x - 120, BOOST_N))

    # Line out to its pin
    sheet.wire((x + 20, 160 + 40 * line), (RIGHT, 160 + 40 * line))


def comparator(sheet):
    """Compare a tail replica with MREF and the keeper, two thirds of its final current."""
    x = -450
    sheet.heading("bias_good comparator", x - 60, 2000)
    compare = 1480

    # Replica of a folder tail against half a mirror
    reference = sheet.mos("MREF", "pfet_01v8", x, PMOS_B, w=LW, l=PL, why="one wider finger, 4.5 uA")
    cascode = sheet.mos("MRC", "nfet_01v8", x, 1620, w=0.42, l=0.15, why="minimum cascode keeps compare off tail0")
    replica = sheet.mos("MREP", "nfet_01v8", x, NMOS_B, w=TW, l=TL, nf=TNF, why="a folder tail, trips at 60 to 85%")
    sheet.wire(reference.s, (x + 20, VDD_B))
    sheet.wire(reference.g, (x - 20, PGATE_B))
    sheet.wire(reference.d, cascode.d)
    sheet.wire(cascode.g, (x - 60, 1620), (x - 60, VDD_B))
    sheet.wire(cascode.s, replica.d)
    sheet.name("replica", (x + 20, 1710))
    sheet.wire(replica.s, (x + 20, VSS_B))
    sheet.wire(replica.g, (x - 100, NMOS_B), (x - 100, TAIL_RUN), (LINE_X - 40, TAIL_RUN), (LINE_X - 40, 380),
               (LINE_X + 20, 380))

    # Hold compare high until the core runs, keep it up at low vdd
    hold = sheet.mos("MCU", "pfet_01v8", x + 200, PMOS_B, w=0.42, l=0.15, why="minimum, high until running")
    sheet.wire(hold.s, (x + 220, VDD_B))
    sheet.wire(hold.g, (x + 180, KICK_N_B), (x + 140, KICK_N_B), (x + 140, KICK_RUN))
    sheet.wire(hold.d, (x + 220, compare))
    keeper = sheet.mos("MKE", "pfet_01v8_lvt", x + 450, PMOS_B, w=0.42, l=20,
                       why="lvt L 20, about 1 uA floor at low vdd")
    keeper_cascode = sheet.mos("MKC", "pfet_01v8_lvt", x + 450, 1380, w=0.42, l=0.35,
                               why="cascode hides the long device", at=(x + 450, 1440))
    sheet.wire(keeper.s, (x + 470, VDD_B))
    sheet.wire(keeper.d, keeper_cascode.s)
    sheet.name("keep", (x + 470, 1300))
    sheet.wire(keeper_cascode.d, (x + 470, compare))
    sheet.wire(keeper.g, (x + 390, PMOS_B), (x + 390, VSS_B))
    sheet.wire(keeper_cascode.g, (x + 390, 1380))
    top, bottom = sheet.mim("CCV", x + 760, 1390, w=3, l=3, why="18 fF holds compare in a fast ramp",
                            at=(x + 790, 1330))
    sheet.wire(top, (x + 760, VDD_B))
    sheet.wire(bottom, (x + 760, compare))
    sheet.wire((x + 20, compare), (x + 980, compare))
    sheet.name("compare", (x + 600, compare))

    # Square up compare into bias_good
    rails = (VDD_B, VSS_B)
    _, good_raw = sheet.inverter("MGD", x + 1000, compare, rails, p=(0.42, 1), why="weak pull-up, low at low vdd",
                                 at=(x + 880, compare + 120))
    first, last = sheet.chain([("MGB1", "good_n", NORMAL), ("MGB2", "bias_good", QUIET)], x + 1180, compare, rails,
                              pitch=180)
    sheet.wire(good_raw, first)
    sheet.name("good_raw", (x + 1080, compare))
    sheet.text("sharpen, drive logic and the delay, MGB2 L 0.3", x + 1150, compare + 160)
    sheet.wire(last, (x + 1440, compare), (x + 1440, GOOD_RUN), (RIGHT, GOOD_RUN))
    return (x + 1260, compare)


def timing(sheet, good_n):
    """Release the boost about 150 ns after bias_good, then turn the gear off."""
    x = 1300
    level = 1480
    rails = (VDD_B, VSS_B)
    sheet.heading("boost release timing", x - 60, 2000)

    # Charge CDL from about 1 uA once bias_good is high
    source = sheet.mos("MDC", "pfet_01v8", x, PMOS_B, w=0.42, l=1, why="L 1, about 1 uA from pgate")
    switch = sheet.mos("MDS", "pfet_01v8", x, 1400, w=0.42, l=0.15, why="minimum, charges while good")
    reset = sheet.mos("MDR", "nfet_01v8", x, NMOS_B, w=0.42, l=0.15, why="minimum, empties CDL until good")
    top, bottom = sheet.mim("CDL", x + 160, 1580, w=11, l=11, why="0.25 pF, about 150 ns at tt", at=(x + 190, 1640))
    sheet.wire(source.s, (x + 20, VDD_B))
    sheet.wire(source.g, (x - 20, PGATE_B))
    sheet.wire(source.d, switch.s)
    sheet.name("dsrc", (x + 20, 1300))
    sheet.wire(switch.d, reset.d)
    sheet.wire(reset.s, (x + 20, VSS_B))
    sheet.wire(switch.g, (x - 60, 1400), (x - 60, NMOS_B), reset.g)
    sheet.wire(good_n, (good_n[0], 1700), (x - 60, 1700))
    sheet.wire((x + 20, level), (x + 160, level), top)
    sheet.wire(bottom, (x + 160, VSS_B))
    sheet.name("delayed", (x + 90, level))

    # Sharpen the slow ramp on CDL
    sheet.wire((x + 160, level), (x + 280, level))
    _, out = sheet.inverter("MDLI", x + 300, level, rails, n=(0.42, 0.5), p=(0.42, 0.5),
                            why="long, little crowbar current")
    first, delayed_n = sheet.chain([("MDL2", "delay2", QUIET), ("MDL3", "delayed_n", NORMAL)], x + 460, level, rails)
    sheet.wire(out, first)
    sheet.name("delay1", (x + 380, level))

    # boost_n = not (en and delayed_n)
    nx = x + 850
    pa = sheet.mos("MBPA", "pfet_01v8", nx, PMOS_B, w=0.84, l=0.15, why="minimum NAND of en and delayed_n",
                   at=(nx - 100, 1150))
    pb = sheet.mos("MBPB", "pfet_01v8", nx + 160, PMOS_B, w=0.84, l=0.15)
    na = sheet.mos("MBNA", "nfet_01v8", nx + 160, 1620, w=0.84, l=0.15)
    nb = sheet.mos("MBNB", "nfet_01v8", nx + 160, NMOS_B, w=0.84, l=0.15)
    sheet.wire(pa.s, (nx + 20, VDD_B))
    sheet.wire(pb.s, (nx + 180, VDD_B))
    sheet.wire(pa.d, (nx + 20, 1300), (nx + 180, 1300))
    sheet.wire(pb.d, na.d)
    sheet.wire(na.s, nb.d)
    sheet.name("nand_mid", (nx + 180, 1710))
    sheet.wire(nb.s, (nx + 180, VSS_B))
    sheet.wire(pa.g, (nx - 60, PMOS_B), (nx - 60, 1620), na.g)
    sheet.wire((nx - 60, ENABLE_RUN), (nx - 60, PMOS_B))
    sheet.wire((1520, ENABLE_RUN), (nx - 60, ENABLE_RUN))
    sheet.wire(delayed_n, (nx + 100, level))
    sheet.name("delayed_n", (nx + 20, level))
    sheet.wire(pb.g, (nx + 100, PMOS_B), (nx + 100, NMOS_B), nb.g)

    # Drive the gear switches and their dummies
    bx = nx + 400
    sheet.wire((nx + 180, 1400), (bx - 20, 1400))
    sheet.name("boost_n", (nx + 240, 1400))
    sheet.wire((nx + 300, 1400), (nx + 300, BOOST_N_RUN), (1600, BOOST_N_RUN), (1600, BOOST_N))
    _, boost = sheet.inverter("MBI", bx, 1400, rails, p=QUIET, why="minimum, a slow fall halves the release glitch")
    sheet.wire(boost, (bx + 80, 1400), (bx + 80, BOOST_RUN), (1640, BOOST_RUN), (1640, BOOST))

    # Turn the gear off after the switches have opened
    tx = bx + 200
    sheet.wire((bx + 80, 1400), (tx - 20, 1400))
    sheet.inverter("MBT", tx, 1400, rails, n=(1, 0.15), p=(0.42, 0.5), why="trips low, after the switches open")
    stages = [("MBL0", "late2", QUIET), ("MBL1", "late3", NORMAL), ("MBL2", "late4", QUIET),
              ("MBL3", "boost_late_n", NORMAL), ("MBL4", "boost_late", QUIET)]
    first, boost_late = sheet.chain(stages, tx + 160, 1400, rails)
    sheet.wire((tx + 20, 1400), first)
    sheet.name("late1", (tx + 80, 1400))
    sheet.text("delays the gear turn-off, L 0.3 where off when idle", tx + 260, 1530)
    sheet.wire((tx + 160 * 4 + 40, 1400), (tx + 160 * 4 + 40, LATE_N_RUN), (1560, LATE_N_RUN), (1560, BOOST_LATE_N))
    sheet.wire(boost_late, (boost_late[0] + 60, 1400), (boost_late[0] + 60, LATE_RUN), (1980, LATE_RUN))


def main(path):
    sheet = BiasSheet("bias (generated by xschem/bias.py, do not edit)")
    frame(sheet)
    enable(sheet)
    startup(sheet)
    core(sheet)
    gear_switch(sheet)
    for line in range(4):
        tail_line(sheet, line)

    # Lower row, pgate track first
    sheet.wire((-470, PGATE_B), (1280, PGATE_B))
    good_n = comparator(sheet)
    timing(sheet, good_n)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
