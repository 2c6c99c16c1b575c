# =============================================================================
# sheet.py - xschem sheet writer for the typed-out leaf schematics
# =============================================================================
from pathlib import Path

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"


def ruled(words, width=44, mark="-"):
    rule = mark * width
    return f"{rule}\n{words}\n{rule}"


class Sheet:
    """Devices with a labelled pin at every terminal, so no wires are drawn."""

    def __init__(self, title=None, generator=None, width=1800):
        self.lines = []
        self.label_count = 0
        self.pin_count = 0
        if title:
            self.lines.append(f"L 4 -400 -1160 {width - 400} -1160 {{}}")
            self.text(-400, -1150, title, 0.5)
            if generator:
                self.text(-400, -1100, f"typed out by {generator}; edit the script, "
                          "not this file")
            self.lines.append(f"L 4 -400 -1110 {width - 400} -1110 {{}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def section(self, x, y, words):
        self.lines.append(f"L 4 {x} {y + 30} {x + 600} {y + 30} {{}}")
        self.text(x, y, words, 0.35)

    def label(self, net, x, y, flip=1):
        self.label_count += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def port(self, kind, x, y, net):
        self.pin_count += 1
        self.lines.append(
            f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pin_count} lab={net}}}")

    def note(self, x, y, words):
        if words:
            self.text(x - 60, y + 42, words)

    def nmos(self, name, x, y, drain, gate, source, w, l, note=None, body="VSS"):
        self.lines.append(
            f"C {{{NMOS}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 "
            f"model=sg13_lv_nmos spiceprefix=X}}")
        self.label(drain, x + 20, y - 30)
        self.label(gate, x - 20, y, 0)
        self.label(source, x + 20, y + 30)
        self.label(body, x + 20, y)
        self.note(x, y, note)

    def pmos(self, name, x, y, source, gate, drain, w, l, note=None, body="VDD"):
        self.lines.append(
            f"C {{{PMOS}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 "
            f"model=sg13_lv_pmos spiceprefix=X}}")
        self.label(source, x + 20, y - 30)
        self.label(gate, x - 20, y, 0)
        self.label(drain, x + 20, y + 30)
        self.label(body, x + 20, y)
        self.note(x, y, note)

    def inverter(self, tag, x, y, source_net, output, note=None, wn="0.15u", wp="0.15u",
                 length="0.13u"):
        self.pmos("MP" + tag, x, y, "VDD", source_net, output, wp, length)
        self.nmos("MN" + tag, x, y + 100, output, source_net, "VSS", wn, length, note)

    def rppd(self, name, x, y, plus, minus, w, l, note=None):
        self.lines.append(
            f"C {{{RPPD}}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd "
            f"body=VSS spiceprefix=X b=0 m=1}}")
        self.label(plus, x, y - 30)
        self.label(minus, x, y + 30)
        self.note(x, y, note)

    def cap(self, name, x, y, top, bottom, w, l, note=None):
        self.lines.append(
            f"C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 "
            f"spiceprefix=X}}")
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)
        self.note(x, y, note)

    def write(self, path):
        Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")
