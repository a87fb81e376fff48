#!/usr/bin/env python3
"""Types out the bias schematic: reference, load replica, PTAT generator, level chain and power-down."""

from pathlib import Path

# junction figures of the kit's MOS model (um)
Z1, Z2, WMIN = 0.34, 0.38, 0.15

# level chain, rppd 1 um wide (lengths in um)
R_TOP = 72.0
R_CASCODE = 44.0
R_CM = 59.0
R_TAIL = 52.0
# PTAT generator: unit NMOS finger, ratio and resistor
PTAT_RATIO = 8
R_PTAT = 50.0
# keep-alive divider of vcm, rhigh 0.5 um wide
R_KEEP_TOP = 340.0
R_KEEP_BOTTOM = 985.0

PORTS = [("iopin", "iref"), ("ipin", "pd"), ("opin", "vbn"), ("opin", "vbnc"), ("opin", "vbp"),
         ("opin", "vcasn"), ("opin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]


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


def rhigh(sh, name, x, y, top, bottom, w, l):
    sh.lines.append(
        f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name}\nw={num(w)}u\nl={num(l)}u\n"
        f"model=rhigh\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}}")
    sh.lab(x, y - 30, top)
    sh.lab(x, y + 30, bottom)


def sheet():
    sh = Sheet()
    sh.lines += ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sh.text("bias: reference mirror, load replica, PTAT generator, level chain and power-down", -560, -330, 0.5, None)
    sh.text("typed out by cells/bias_sheet.py; edit the script, not this sheet", -560, -285, 0.3, 8)
    sh.text("MOS ad/as/pd/ps are explicit, computed with the kit model's formula for the device's ng", -560, -260, 0.3, 8)
    sh.text("ports, in .subckt order", -560, -170, 0.3, None)
    sh.ports(PORTS)

    # reference diode and the tails' gate line
    sh.text("reference diode", -80, 260, 0.35, 4)
    sh.mos("nmos", "M1", 0, 360, "vbn", "vbn", "vss", "vss", 32, 2, 4)
    sh.text("four 8 um / 2 um tail fingers at 10 uA, diode\n"
            "connected; every tail copies this finger", 175, 320)
    sh.mos("nmos", "M22", 600, 360, "vbn", "pdb", "iref", "vss", 4, 0.13, 1)
    sh.text("joins the iref pin to vbn while pd is low;\n"
            "4 um keeps its drop well under 1 mV at 10 uA", 775, 320)
    sh.mos("nmos", "M23", 1200, 360, "vbn", "pd", "vss", "vss", 1, 0.13, 1)
    sh.text("holds vbn at vss in power-down, so every\n"
            "tail and sink is off; minimum, it carries no current", 1375, 320)
    sh.mos("pmos", "M24", 1800, 360, "iref", "pdb", "vdd", "vdd", 1, 0.13, 1)
    sh.text("holds the iref pin at vdd in power-down, so the\n"
            "reference that feeds it carries no current; 1 um\n"
            "takes the benches' 10 uA with a 15 mV drop", 1975, 320)

    # load replica
    sh.text("load replica", -80, 520, 0.35, 4)
    sh.mos("pmos", "M25", 0, 620, "lt", "pd", "vdd", "vdd", 20, 0.13, 2)
    sh.text("opens the replica in power-down; 20 um keeps\n"
            "its drop near 1 mV, 2% of the load drop", 175, 580)
    sh.res("R1", 600, 620, "lt", "lr", "vdd", 2.4, 46)
    sh.text("four load resistor units (0.6 um / 46 um) in\n"
            "parallel, 50 mV at 10 uA as in the loads", 775, 580)
    sh.mos("pmos", "M4", 1200, 620, "vbp", "vbp", "lr", "vdd", 64, 2, 4)
    sh.text("four of the 16 um / 2 um PMOS load fingers at\n"
            "10 uA; every fixed load copies this finger", 1375, 580)
    sh.mos("nmos", "M3", 1800, 620, "vbp", "vbnc", "nc", "vss", 4, 0.2, 4)
    sh.text("four tail cascode fingers (1 um / 0.2 um) on vbnc,\n"
            "so the copy sees a tail's drain voltage", 1975, 580)
    sh.mos("nmos", "M2", 2400, 620, "nc", "vbn", "vss", "vss", 32, 2, 4)
    sh.text("as M1, the replica's current", 2575, 580)
    sh.mos("pmos", "M27", 3000, 720, "lr", "pdb", "vbp", "vdd", 0.5, 0.13, 1)
    sh.text("ties M4's source to vbp in power-down, so lr and lt\n"
            "sit at vcm rather than where leakage leaves them;\n"
            "minimum, it carries M25's leakage", 3175, 680)
    sh.mos("pmos", "M26", 3000, 620, "vbp", "pdb", "vcm", "vdd", 0.5, 0.13, 1)
    sh.text("ties vbp to vcm in power-down: the loads turn into\n"
            "weak pull-ups, every integrator node sits at vdd,\n"
            "and vbp starts near its level at wake-up; minimum,\n"
            "the gate line draws no current", 3175, 580)

    # PTAT generator
    sh.text("PTAT generator", -80, 780, 0.35, 4)
    sh.mos("nmos", "M30", 0, 880, "ng", "ng", "vss", "vss", 32, 1, 4)
    sh.text("four 8 um / 1 um fingers at 6 uA, weak inversion,\n"
            "so M31's source sits near Ut ln 8 above vss", 175, 840)
    sh.mos("nmos", "M31", 600, 880, "pg", "ng", "rs", "vss", 32 * PTAT_RATIO, 1, 4 * PTAT_RATIO)
    sh.text(f"{PTAT_RATIO} times M30; with the mirror's Vds skew the\n"
            "drop is 78 mV at typical, 89 mV at slow_hot", 775, 840)
    sh.res("R5", 1200, 880, "rs", "vss", "vss", 1, R_PTAT)
    sh.text(f"1 um / {num(R_PTAT)} um: 6 uA at typical, the rppd of the\n"
            "chain, so the drops it makes are ratios times Ut", 1375, 840)
    sh.mos("pmos", "M32", 1800, 880, "pg", "pg", "vdd", "vdd", 16, 1, 2)
    sh.text("PMOS mirror of the loop, 8 um / 1 um fingers:\n"
            "long enough to match M33 and M40, wide enough\n"
            "to stay near weak inversion", 1975, 840)
    sh.mos("pmos", "M33", 2400, 880, "ng", "pg", "vdd", "vdd", 16, 1, 2)
    sh.text("as M32", 2575, 840)

    # start-up
    sh.text("start-up", -80, 1040, 0.35, 4)
    sh.mos("pmos", "M34", 0, 1140, "st", "pd", "vdd", "vdd", 0.5, 40, 1)
    sh.text("weak pull-up, a few hundred nA: st stays high\n"
            "until the loop carries current", 175, 1100)
    sh.mos("nmos", "M35", 600, 1140, "st", "ng", "vss", "vss", 8, 1, 1)
    sh.text("one M30 finger, 1.5 uA once the loop runs: it\n"
            "outweighs M34 at every corner and st falls to 20 mV", 775, 1100)
    sh.mos("nmos", "M36", 1200, 1140, "pg", "st", "vss", "vss", 0.5, 2, 1)
    sh.text("draws the PMOS gate line down while st is high,\n"
            "which starts the loop from the zero state; 0.5 um /\n"
            "2 um, so it passes nothing once st is at 20 mV", 1375, 1100)
    sh.mos("nmos", "M37", 1800, 1140, "st", "pd", "vss", "vss", 0.5, 0.13, 1)
    sh.text("holds st low in power-down;\nminimum, it carries no current", 1975, 1100)
    sh.mos("nmos", "M38", 2400, 1140, "ng", "pd", "vss", "vss", 0.5, 0.13, 1)
    sh.text("holds ng at vss in power-down;\nminimum, it carries no current", 2575, 1100)
    sh.mos("pmos", "M39", 3000, 1140, "pg", "pdb", "vdd", "vdd", 0.5, 0.13, 1)
    sh.text("holds pg at vdd in power-down;\nminimum, it carries M31's leakage", 3175, 1100)

    # level chain
    sh.text("level chain", -80, 1300, 0.35, 4)
    sh.mos("pmos", "M42", 0, 1400, "ht", "pd", "vdd", "vdd", 10, 0.13, 1)
    sh.text("opens the chain's top in power-down; its 0.2 kOhm\n"
            "is 1% of R6", 175, 1360)
    sh.res("R6", 600, 1400, "ht", "vcasn", "vss", 1, R_TOP)
    sh.text(f"1 um / {num(R_TOP)} um from vdd: with R2 a tap of vdd - vcm,\n"
            "so vcasn and vcm leave room for the loads at 1.14 V", 775, 1360)
    sh.res("R2", 1200, 1400, "vcasn", "vcm", "vss", 1, R_CASCODE)
    sh.text(f"1 um / {num(R_CASCODE)} um: vcasn 0.10 V (slow) to 0.14 V (fast)\n"
            "above vcm, as high as the cascodes allow at fast_hot,\n"
            "because the pairs' drain voltage holds up Q at slow_hot", 1375, 1360)
    sh.mos("pmos", "M40", 1800, 1400, "vcm", "pg", "vdd", "vdd", 16, 1, 2)
    sh.text("as M32: the PTAT current into vcm, so the drops of\n"
            "R4 and R3 rise with temperature like the saturation\n"
            "voltages of the weak-inversion tails", 1975, 1360)
    sh.mos("nmos", "M41", 1800, 1500, "vcm", "ng", "vss", "vss", 5.6, 1, 1)
    sh.text("0.7 of an M30 finger: draws a sixth of M40's\n"
            "current back out of vcm, trimming the PTAT share", 1975, 1460)
    sh.mos("pmos", "M46", 2400, 1400, "cm4", "pd", "vcm", "vdd", 10, 0.13, 1)
    sh.text("opens the chain below vcm in power-down; its 0.4 kOhm\n"
            "is part of the drop that R4 was set for", 2575, 1360)
    sh.res("R4", 3000, 1400, "cm4", "vbnc", "vss", 1, R_CM)
    sh.text(f"1 um / {num(R_CM)} um: vcm above vbnc, the tail cascodes'\n"
            "drain-source voltage", 3175, 1360)
    sh.mos("nmos", "M8", 3600, 1400, "vbnc", "vbnc", "nr", "vss", 4, 0.2, 4)
    sh.text("four of the pair's 1 um / 0.2 um fingers, so vbnc\n"
            "tracks the tail cascode's Vgs", 3775, 1360)
    sh.res("R3", 4200, 1400, "nr", "vss", "vss", 1, R_TAIL)
    sh.text(f"1 um / {num(R_TAIL)} um: holds the tails' drains near 0.2 V", 4375, 1360)
    sh.mos("nmos", "M47", 4800, 1400, "vbnc", "pd", "vss", "vss", 0.5, 0.13, 1)
    sh.text("holds vbnc at vss in power-down: each tail and its\n"
            "cascode are then both off, which cuts their leakage;\n"
            "minimum, it carries no current", 4975, 1360)

    # keep-alive divider
    sh.text("vcm in power-down", -80, 1560, 0.35, 4)
    rhigh(sh, "R7", 0, 1660, "vdd", "vcm", 0.5, R_KEEP_TOP)
    sh.text(f"rhigh 0.5 um / {num(R_KEEP_TOP)} um and R8: 3.6 MOhm from vdd\n"
            "to vss, 0.33 uA, hold vcm and the input gates near\n"
            "their level in power-down for a quick wake-up", 175, 1620)
    rhigh(sh, "R8", 600, 1660, "vcm", "vss", 0.5, R_KEEP_BOTTOM)
    sh.text(f"rhigh 0.5 um / {num(R_KEEP_BOTTOM)} um: 0.74 of vdd", 775, 1620)

    # power-down inverter
    sh.text("power-down", -80, 1820, 0.35, 4)
    sh.mos("pmos", "M20", 0, 1920, "pdb", "pd", "vdd", "vdd", 0.5, 0.13, 1)
    sh.mos("nmos", "M21", 600, 1920, "pdb", "pd", "vss", "vss", 0.3, 0.13, 1)
    sh.text("minimum inverter for the static pd pin", 175, 1880)
    sh.text("as M20, the inverter's NMOS", 775, 1880)
    return "\n".join(sh.lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    (here / "bias.sch").write_text(sheet())


if __name__ == "__main__":
    main()
