#!/usr/bin/env python3
"""Types out the three transconductor schematics (gm_large, gm_small, gm_input) from one unit cell."""

from pathlib import Path

Z1, Z2, WMIN = 0.34, 0.38, 0.15

# unit: one 1 um / 0.2 um pair finger at 2.5 uA a side
CELLS = {
    "gm_large": dict(
        title="gm_large: Gm1 and Gm2, cascoded NMOS pair with resistive degeneration",
        units=28, fixed=19, controlled=9, strips=2, strip_l=9.5,
        pair="28 unit fingers of 1 um / 0.2 um at 70 uA. The narrow\n"
             "fingers raise Vth by about 70 mV, which gives the pair and\n"
             "its cascode their height at fast_hot; gm near 1.3 mS puts\n"
             "2/gm near a fifth of 1/Gm",
        strips_note="two unit strips, so Gm3's and Gm5's strips\n"
                    "interleave with these in the drawn array",
    ),
    "gm_small": dict(
        title="gm_small: Gm3, the damping, a scaled replica of gm_large",
        units=4, fixed=2, controlled=2, strips=12, strip_l=9.9,
        pair="4 unit fingers, 10 uA: the pair density of gm_large,\n"
             "so the 2/gm share tracks it over the corners",
        strips_note="12 strips, 6 times gm_large's two at a seventh of\n"
                    "its current, 0.4 um longer to centre Q on 5 with the\n"
                    "node losses; Q follows the strip ratio",
    ),
    "gm_input": dict(
        title="gm_input: Gm5, the input transconductor, a scaled replica of gm_large",
        units=6, fixed=4, controlled=2, strips=7, strip_l=10.1,
        pair="6 unit fingers, 15 uA: the pair density of gm_large",
        strips_note="7 strips of 10.1 um set Gm5 = Gd / A_buf, unity\n"
                    "gain at F0; not drawn, so the strip may differ\n"
                    "from the core's unit",
    ),
}


def num(x):
    return f"{x:.6g}"


def junctions(w, ng):
    """ad, as, pd, ps as the kit model computes them for ng fingers (um, um2)."""
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return ad, as_, pd, ps


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0

    def text(self, s, x, y, size=0.25, layer=11):
        attr = f"{{layer={layer}}}" if layer else "{}"
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {attr}")

    def ports(self, ports):
        for i, (kind, net) in enumerate(ports):
            x = -440 if kind == "ipin" else -470
            self.lines.append(f"C {{devices/{kind}.sym}} {x} {-130 + 30 * i} 0 0 "
                              f"{{name=p{i + 1} lab={net} sim_pinnumber={i + 1}}}")

    def lab(self, x, y, net, left=False):
        self.label += 1
        flip = "0 0" if left else "0 1"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{self.label} sig_type=std_logic lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng):
        ad, as_, pd, ps = junctions(w, ng)
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"l={num(l)}u\nw={num(w)}u\nng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n"
            f"ad={num(ad)}p\nas={num(as_)}p\npd={num(pd)}u\nps={num(ps)}u\n"
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"\n}')
        if kind == "pmos":
            d, s = s, d
        self.lab(x - 20, y, g, left=True)
        self.lab(x + 20, y - 30, d)
        self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)

    def res(self, name, x, y, top, bottom, body, w, l):
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={num(w)}u\nl={num(l)}u\n"
            f"model=rppd\nbody={body}\nspiceprefix=X\nb=0\nm=1\n}}")
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bottom)


PORTS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vbn"),
         ("ipin", "vbnc"), ("ipin", "vbp"), ("ipin", "vcmfb"), ("ipin", "vcasn"),
         ("iopin", "vdd"), ("iopin", "vss")]


def sheet(cell, c):
    n, nf, nc = c["units"], c["fixed"], c["controlled"]
    amps = 2.5 * n
    sh = Sheet()
    sh.lines += ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sh.text(c["title"], -560, -330, 0.5, None)
    sh.text("typed out by cells/gm_cells.py from one unit cell; edit the script, not this sheet", -560, -285, 0.3, 8)
    sh.text("MOS ad/as/pd/ps are explicit, computed with the kit model's formula for the device's ng", -560, -260, 0.3, 8)
    sh.text("ports, in .subckt order", -560, -170, 0.3, None)
    sh.ports(PORTS)

    # loads
    sh.text("loads, fixed part", -80, -100, 0.35, 4)
    sh.res("R2", 0, 0, "vdd", "lbp", "vdd", 0.6 * nf, 46)
    sh.res("R3", 600, 0, "vdd", "lbn", "vdd", 0.6 * nf, 46)
    sh.text(f"{nf} units of 0.6 um / 46 um in parallel, 50 mV at\n"
            "2.5 uA a unit; a small drop, for headroom at 1.14 V", 175, -40)
    sh.text("as R2", 775, -40)
    sh.mos("pmos", "M5", 0, 210, "outn", "vbp", "lbp", "vdd", 16 * nf, 2, nf)
    sh.mos("pmos", "M6", 600, 210, "outp", "vbp", "lbn", "vdd", 16 * nf, 2, nf)
    sh.text(f"{nf} units of the bias block's 16 um / 2 um finger, {2.5 * nf:g} uA;\n"
            "wide for a low saturation voltage at slow_hot", 175, 170)
    sh.text("as M5", 775, 170)
    sh.text("loads, common-mode part", 1120, -100, 0.35, 4)
    sh.res("R4", 1200, 0, "vdd", "lcp", "vdd", 0.6 * nc, 46)
    sh.res("R5", 1800, 0, "vdd", "lcn", "vdd", 0.6 * nc, 46)
    sh.text(f"{nc} units, as R2", 1375, -40)
    sh.text("as R4", 1975, -40)
    sh.mos("pmos", "M7", 1200, 210, "outn", "vcmfb", "lcp", "vdd", 8 * nc, 1, nc)
    sh.mos("pmos", "M8", 1800, 210, "outp", "vcmfb", "lcn", "vdd", 8 * nc, 1, nc)
    sh.text(f"{nc} units of the CMFB diode's 8 um / 1 um finger,\n"
            f"{2.5 * nc:g} uA nominal; small gates keep the diode pole\n"
            "high enough for the loop's phase margin", 1375, 170)
    sh.text("as M7", 1975, 170)

    # cascodes
    sh.text("cascodes", -80, 320, 0.35, 4)
    sh.mos("nmos", "M9", 0, 420, "outn", "vcasn", "dn", "vss", 2 * n, 0.3, n // 2)
    sh.mos("nmos", "M10", 600, 420, "outp", "vcasn", "dp", "vss", 2 * n, 0.3, n // 2)
    sh.text("4 um fingers, 2 um a unit: wide fingers sit about\n"
            "0.1 V below the pair's Vgs, so vcasn stays low\n"
            "enough for the bias mirror at 1.14 V; small gate\n"
            "area keeps the pole at the pair drain far above F0", 175, 380)
    sh.text("as M9", 775, 380)

    # pair
    sh.text("input pair", -80, 530, 0.35, 4)
    sh.mos("nmos", "M1", 0, 630, "dn", "inp", "sp", "vss", n, 0.2, n)
    sh.mos("nmos", "M2", 600, 630, "dp", "inn", "sn", "vss", n, 0.2, n)
    sh.text(c["pair"], 175, 590)
    sh.text("same as M1, matched pair", 775, 590)

    # degeneration strips
    sh.text("degeneration", 1120, 530, 0.35, 4)
    nodes = ["sp"] + [f"sm{k}" for k in range(1, c["strips"])] + ["sn"]
    for k in range(c["strips"]):
        sh.res(f"R1_{k}", 1200 + 100 * k, 700, nodes[k], nodes[k + 1], "vss", 1, c["strip_l"])
    sh.text(f"{c['strips']} rppd strips of 1 um / {num(c['strip_l'])} um in series: " + c["strips_note"], 1200, 760)

    # tails
    sh.text("tails", -80, 840, 0.35, 4)
    sh.mos("nmos", "M3", 0, 940, "ta", "vbn", "vss", "vss", 8 * n, 2, n)
    sh.mos("nmos", "M4", 600, 940, "tb", "vbn", "vss", "vss", 8 * n, 2, n)
    sh.text(f"{n} units of the bias block's 8 um / 2 um finger,\n"
            f"{amps:g} uA; weak inversion for a saturation voltage\n"
            "near 0.15 V at 85 C, and gate area for matching", 175, 900)
    sh.text("as M3", 775, 900)
    sh.mos("nmos", "M11", 1200, 940, "sp", "vbnc", "ta", "vss", n, 0.2, n)
    sh.mos("nmos", "M12", 1800, 940, "sn", "vbnc", "tb", "vss", n, 0.2, n)
    sh.text("tail cascode, the pair's own finger and density,\n"
            "so the bias replica sets its source; hides the\n"
            "tail's drain capacitance from the pair's sources", 1375, 900)
    sh.text("as M11", 1975, 900)
    return "\n".join(sh.lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    for cell, c in CELLS.items():
        (here / f"{cell}.sch").write_text(sheet(cell, c))


if __name__ == "__main__":
    main()
