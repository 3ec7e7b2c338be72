"""Xschem sheet writer."""

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# copy the junction geometry of the kit symbols
FET_GEOMETRY = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

GENERATED = "Typed out by xschem/generate.py. Edit the generator, not this file."


class Sheet:
    # note offsets from the symbol origin, set per cell
    def __init__(self, fet_note, part_note):
        self.lines = list(HEADER)
        self.fet_note = fet_note
        self.part_note = part_note
        self.labels = 0
        self.pins = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mark(self, x, y):
        self.text(x, y, GENERATED, 0.25)

    def ports(self, entries, top):
        for index, (kind, net) in enumerate(entries):
            self.pins += 1
            self.lines.append(f"C {{{kind}.sym}} -400 {top + 40 * index} 0 0 {{name=p{self.pins} lab={net}}}")

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, offset, words):
        self.text(x + offset[0], y + offset[1], words)

    def fet(self, kind, x, y, name, w, l, drain, gate, source, body, note, nf=1):
        model = f"{kind}_g5v0d10v5"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
                          f"model={model} spiceprefix=X\n{FET_GEOMETRY}}}")

        # place the source of a pfet on top
        top, bottom = (drain, source) if kind == "nfet" else (source, drain)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        self.note(x, y, self.fet_note, note)

    def res(self, x, y, name, l, plus, minus, note, body="VSS"):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_2p85.sym}} {x} {y} 0 0 {{name={name} L={l} "
                          f"model=res_high_po_2p85 spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.label(x - 20, y, body, False)
        self.note(x, y, self.part_note, note)

    def cap(self, x, y, name, w, l, top, bottom, note):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={w} L={l} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        self.note(x, y, self.part_note, note)

    def diode(self, x, y, name, model, area, perim, cathode, anode, note):
        self.lines.append(f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name} model={model} "
                          f"area={area} perim={perim} spiceprefix=X}}")
        self.label(x, y - 30, cathode, True)
        self.label(x, y + 30, anode, True)
        self.note(x, y, self.part_note, note)

    def source(self):
        return "\n".join(self.lines) + "\n"
