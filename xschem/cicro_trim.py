#!/usr/bin/env python3
# ============================================================================
# cicro_trim.py   Types out the output trim schematic
# ============================================================================
# The R-2R ladder is regular, so its xschem schematic is written by this
# script: python3 xschem/cicro_trim.py > xschem/cicro_trim.sch

import sys

BITS = 7

# ladder unit: 108 kOhm of res_high_po at the kit's 0.69 um width, drawn as
# a snake of two 117 um legs, which extracts with its bend as 234.99 um
UNIT_W = 0.69
UNIT_L = 234.99

# leg switches
# The PMOS has only the output's 1 V of gate drive. At 8 um it unbalanced
# the carry from code -1 to 0 at -40 C on the slow and sf corners. One
# finger each, because the gates are static and every extracted finger is
# a device that each bench simulates.
PMOS_W, PMOS_NF = 40, 1
NMOS_W = 1
SWITCH_L = 0.15

# sign inverter, long against leakage in power-down at 125 C
SIGN_L = 1

MOS_GEOMETRY = """nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def pin(self, kind, x, y, number, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def resistor(self, name, x, y, top, bottom, body="VSS"):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={UNIT_W}\nL={UNIT_L}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.label(x - 20, y, body)

    def mos(self, kind, name, x, y, gate, drain, source, body, width, fingers=1, length=SWITCH_L):
        self.lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width}\nL={length}\n{MOS_GEOMETRY.format(nf=fingers)}\n"
                          f"model={kind}_01v8\nspiceprefix=X\n}}")
        # pfet drain is at the bottom of its symbol, nfet drain at the top
        drain_y, source_y = (y + 30, y - 30) if kind == "pfet" else (y - 30, y + 30)
        self.label(x - 20, y, gate)
        self.label(x + 20, drain_y, drain, flip=1)
        self.label(x + 20, source_y, source, flip=1)
        self.label(x + 20, y, body, flip=1)


def main():
    sheet = Sheet()
    sheet.text("cicro_trim.sch   Output trim, R-2R ladder into the tap", 0, -700, 0.5)
    sheet.text("Typed out by xschem/cicro_trim.py, not drawn by hand", 0, -650)

    # ports
    sheet.pin("iopin", -400, -560, 1, "VDD")
    sheet.pin("iopin", -400, -530, 2, "VSS")
    sheet.pin("iopin", -400, -500, 3, "TOP")
    sheet.pin("iopin", -400, -470, 4, "MID")
    for bit in range(BITS):
        sheet.pin("ipin", -400, -440 + 30 * bit, 5 + bit, f"TRIM{bit}")

    # MSB polarity
    sheet.text("TRIM6 is the sign bit, so its leg is driven inverted and code 0 leaves the output untrimmed",
               0, -600)
    sheet.mos("pfet", "MI1", 0, -520, "TRIM6", "SIGN", "VDD", "VDD", 1, length=SIGN_L)
    sheet.mos("nfet", "MI2", 0, -420, "TRIM6", "SIGN", "VSS", "VSS", 0.5, length=SIGN_L)

    # leg drivers
    sheet.text("Leg drivers. Each leg goes to TOP or VSS, so the ladder is ratiometric to the output.", 0, -320)
    sheet.text("The PMOS wells sit on TOP to keep body effect out of the 1 V switch.", 0, -300)
    sheet.text("PMOS 40 um against the NMOS's 1 um, as their drives differ, so that the carry from -1 to 0 stays monotonic cold",
               0, -280)
    gates = [f"TRIM{bit}" for bit in range(BITS - 1)] + ["SIGN", "VSS"]
    legs = [f"S{bit}" for bit in range(BITS)] + ["ST"]
    for column, (gate, leg) in enumerate(zip(gates, legs)):
        x = 200 * column
        tag = str(column) if column < BITS else "T"
        sheet.mos("pfet", f"MP{tag}", x, -200, gate, leg, "TOP", "TOP", PMOS_W, PMOS_NF)
        sheet.mos("nfet", f"MN{tag}", x, -80, gate, leg, "VSS", "VSS", NMOS_W)
    sheet.text("The termination's NMOS is held off and keeps the legs' loads equal", 1400, -20)

    # ladder
    sheet.text("Ladder. Legs are two units, rungs one unit, and the output node is MID itself,", 0, 60)
    sheet.text("so the tap sees the ladder's 108 kOhm and a step of VOUT / 128 at its Thevenin source.", 0, 80)
    nodes = [f"L{bit}" for bit in range(BITS - 1)] + ["MID"]
    for column, leg in enumerate(legs):
        x = 200 * column
        tag = str(column) if column < BITS else "T"
        node = nodes[column] if column < BITS else nodes[0]
        sheet.resistor(f"RL{tag}A", x, 200, leg, f"Y{tag}")
        sheet.resistor(f"RL{tag}B", x, 320, f"Y{tag}", node)
    for rung in range(1, BITS):
        x = 200 * rung
        sheet.resistor(f"RR{rung}", x, 460, nodes[rung - 1], nodes[rung])

    header = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    sys.stdout.write(header + "\n" + "\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
