"""xschem sheet writer for the generated schematics"""

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "pfet_01v8_hvt": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "cap"),
    "capa": ("capa.sym", "cap"),
}
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)


class Sheet:
    """Devices placed on a grid, each pin tied to its net by a label."""

    def __init__(self, title, columns=8, pitch=(260, 200)):
        self.lines = []
        self.labels = 0
        self.count = 0
        self.columns = columns
        self.pitch = pitch
        self.text(title, -200, -300, size=0.5)

    def text(self, words, x, y, size=0.25):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def _next_place(self):
        row, column = divmod(self.count, self.columns)
        self.count += 1
        return column * self.pitch[0], row * self.pitch[1]

    def _label(self, net, x, y, symbol="lab_pin.sym"):
        self.labels += 1
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, net, direction="inout"):
        """A port of the subcircuit, in the order of these calls."""
        symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
        self.labels += 1
        self.lines.append(f"C {{{symbol}}} {-400} {self.labels * 20} 0 0 {{name=p{self.labels} lab={net}}}")

    def mos(self, name, model, d, g, s, b, w, l, nf=1, why=""):
        symbol, kind = SYMBOLS[model]
        x, y = self._next_place()
        attributes = f"name={name} W={w} L={l} nf={nf} mult=1 {JUNCTIONS} model={model} spiceprefix=X"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = PINS[kind][pin]
            self._label(net, x + dx, y + dy)
        if why:
            self.text(why, x - 20, y + 40, size=0.15)

    def res(self, name, p, m, body, w, l, why=""):
        x, y = self._next_place()
        attributes = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1"
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in zip(("P", "M", "B"), (p, m, body)):
            dx, dy = PINS["res"][pin]
            self._label(net, x + dx, y + dy)
        if why:
            self.text(why, x - 20, y + 40, size=0.15)

    def mim(self, name, top, bottom, w, l, why=""):
        x, y = self._next_place()
        attributes = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in zip(("c0", "c1"), (top, bottom)):
            dx, dy = PINS["cap"][pin]
            self._label(net, x + dx, y + dy)
        if why:
            self.text(why, x - 20, y + 40, size=0.15)

    def wire_load(self, name, net, ground, value):
        """An estimated wire capacitance, not a kit device."""
        x, y = self._next_place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        for pin, node in zip(("c0", "c1"), (net, ground)):
            dx, dy = PINS["cap"][pin]
            self._label(node, x + dx, y + dy)
        self.text(f"estimated wire load", x - 20, y + 40, size=0.15)

    def write(self, path):
        header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as out:
            out.write("\n".join(header + self.lines) + "\n")
