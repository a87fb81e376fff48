#!/usr/bin/env python3
"""Types out the cap_trim schematic: a fixed part and 15 unit cells a side, each with its own switch."""

from pathlib import Path

from gm_cells import Sheet, num

UNIT = 7.0       # cap_cmim side, um
SWITCH_W = 1.4   # unit switch width, um
SWITCH_L = 0.13


def cap(sh, name, x, y, top, bottom, m="1"):
    sh.lines.append(
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={num(UNIT)}u\n"
        f"l={num(UNIT)}u\nm={m}\nspiceprefix=X\n}}")
    sh.lab(x, y - 30, top)
    sh.lab(x, y + 30, bottom)


def sheet():
    sh = Sheet()
    sh.lines += ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sh.text("cap_trim: node capacitor with a 4-bit binary trim, per side", -560, -330, 0.5, None)
    sh.text("typed out by cells/cap_trim_sheet.py; edit the script, not this sheet", -560, -285, 0.3, 8)
    sh.text("subcircuit parameter nfix: the .subckt line gets it from cap_trim.sym "
            "(format token @nfix=10, template nfix=10)", -560, -260, 0.3, 8)
    sh.text("MOS ad/as/pd/ps are explicit, computed with the kit model's formula", -560, -235, 0.3, 8)
    sh.text("ports, in .subckt order", -560, -170, 0.3, None)
    ports = [("iopin", "p"), ("iopin", "n"), ("ipin", "trim0"), ("ipin", "trim1"), ("ipin", "trim2"),
             ("ipin", "trim3"), ("iopin", "vss")]
    sh.ports(ports)

    sh.text(f"fixed part, nfix units of {num(UNIT)} um (about 75 fF) a side; 8 units\n"
            "on the extracted node put typical on code 7 (20.17 MHz, the code\n"
            "nearest 20 MHz) and keep every corner off the end codes", 175, -100)
    for row, side in enumerate("pn"):
        y = 420 * row
        cap(sh, f"Cf{side}", 0, y, side, "vss", m="\\{nfix\\}")
        sh.text(f"{side} side, 15 unit cells: bit k has 2^k of them", 520, y - 100, 0.35, 4)
        for unit in range(15):
            bit = (unit + 1).bit_length() - 1
            x = 400 + 160 * unit
            plate = f"b{unit}{side}"
            cap(sh, f"C{unit}{side}", x, y, side, plate)
            sh.mos("nmos", f"S{unit}{side}", x, y + 210, plate, f"trim{bit}", "vss", "vss", SWITCH_W, SWITCH_L, 1)
    sh.text("Every unit capacitor has its own switch and bottom plate, so the\n"
            "parasitic on a bit's plates grows with its weight and the bits stay\n"
            "binary when off. 1.4 um / 0.13 um: on-resistance near 0.4 kOhm at\n"
            "1.2 V of gate drive keeps the series loss below 0.5 uS a side", 400, 760)
    return "\n".join(sh.lines) + "\n"


def main():
    (Path(__file__).resolve().parent / "cap_trim.sch").write_text(sheet())


if __name__ == "__main__":
    main()
