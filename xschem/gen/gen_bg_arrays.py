#!/usr/bin/env python3
"""Writes bg_qarray.sch, bg_rarray.sch and bg_mirror.sch, the regular arrays of the bandgap core."""

from schlib import Sheet

# resistor string: equal res_high_po units
# R2/R1 = 39/4 = 9.75 is the nearest to A/ln 8 = 9.78 with four units in R1.
RES_W = 2
RES_L = 27.0
R1_UNITS = 4
R2_UNITS = 39
RES_DUMMIES_EACH_END = 2

# mirror unit: four units make one matched branch
PMOS_W = 7.5
PMOS_L = 18.5
BRANCHES = ["P1", "P2", "P3", "Pamp"]

# low-pass between VG and the amplifier bias
FILTER_RES_W, FILTER_RES_L = 0.35, 1100
FILTER_CAP_W, FILTER_CAP_L = 40, 20
BRANCH_DRAIN = {"P1": "pa", "P2": "pb", "P3": "vref", "Pamp": "iamp"}
UNITS_PER_BRANCH = 4

# drain resistors, about R2 each
DRAIN_RES_W = 1
DRAIN_RES_L = 550


def qarray():
    sheet = Sheet()
    for index, port in enumerate(["e1", "e2", "e3", "vss"]):
        sheet.port("iopin", -200, index * 40, port)

    groups = [("Q1", "e1", 1), ("Q2", "e2", 8), ("Q3", "e3", 1), ("QD", "vss", 6)]
    column = 0
    for prefix, emitter, count in groups:
        for index in range(count):
            name = prefix if count == 1 else f"{prefix}{chr(ord('a') + index)}"
            x = column * 200
            sheet.pnp(name, x, 0, emitter, "vss", "vss")
            column += 1
    sheet.text(0, -250, "Q1 : Q2 : Q3 = 1 : 8 : 1, each its own instance so every emitter draws its own mismatch")
    sheet.text(0, -220, "4 x 4 common centroid later: Q1 and Q3 in the centre, six dummies fill the array")
    sheet.write("bg_qarray")


def rarray():
    sheet = Sheet()
    for index, port in enumerate(["r1a", "r1b", "r2a", "r2b", "b"]):
        sheet.port("iopin", -200, index * 40, port)

    x = 0
    step = 120
    dummy = 0

    def dummies():
        nonlocal x, dummy
        for _ in range(RES_DUMMIES_EACH_END):
            dummy += 1
            sheet.res(f"RD{dummy}", x, 0, RES_W, RES_L, "b", "b", "b")
            x += step

    def string(prefix, first, last, count):
        nonlocal x
        nets = [first] + [f"{prefix.lower()}_{i}" for i in range(1, count)] + [last]
        for index in range(count):
            sheet.res(f"{prefix}_{index + 1}", x, 0, RES_W, RES_L, nets[index], nets[index + 1], "b")
            x += step

    dummies()
    string("R1", "r1a", "r1b", R1_UNITS)
    string("R2", "r2a", "r2b", R2_UNITS)
    dummies()
    unit = RES_W * RES_L
    sheet.text(0, -250, f"unit W {RES_W} L {RES_L}: R1 = {R1_UNITS} units, {R1_UNITS * unit:.0f} um2, "
                        "ratio sigma about 0.15%")
    sheet.text(0, -220, f"R2/R1 = {R2_UNITS}/{R1_UNITS} = {R2_UNITS / R1_UNITS:.3f}, nearest to A/ln 8 = 20.34/2.079 "
                        "= 9.78 (A of pnp_05v5 at 42.5 C, PTAT 3 uA)")
    sheet.text(0, -190, "R1 about 18 kohm: 3 uA at 27 C")
    sheet.text(0, -160, "end dummies shorted to b, R1 interdigitated into R2 in layout")
    sheet.write("bg_rarray")


def mirror():
    sheet = Sheet()
    for index, port in enumerate(["vdd", "vg", "a", "b", "vref", "iamp", "idac", "isense"]):
        sheet.port("iopin", -300, index * 40, port)

    x = 0
    for branch in BRANCHES:
        for index in range(UNITS_PER_BRANCH):
            name = f"{branch}{chr(ord('a') + index)}"
            gate = "vg_amp" if branch == "Pamp" else "vg"
            sheet.mos("pfet_01v8", name, x, 0, PMOS_W, PMOS_L, BRANCH_DRAIN[branch], gate, "vdd", "vdd")
            x += 160
    sheet.mos("pfet_01v8", "Pdac", x, 0, PMOS_W, PMOS_L, "idac", "vg", "vdd", "vdd")
    sheet.text(x + 30, 50, "one unit: 1/4 of a branch")
    x += 160
    sheet.mos("pfet_01v8", "Psense", x, 0, PMOS_W / 2, PMOS_L, "isense", "vg", "vdd", "vdd")
    sheet.text(x + 30, 50, "half a unit: 1/8 of a branch,")
    sheet.text(x + 30, 70, "only sets the start-up threshold")

    sheet.res("RDa", x + 200, 0, DRAIN_RES_W, DRAIN_RES_L, "pa", "a", "vdd")
    sheet.res("RDb", x + 400, 0, DRAIN_RES_W, DRAIN_RES_L, "pb", "b", "vdd")
    sheet.text(x + 200, 60, "RDa, RDb: W 1 L 550, about R2 (176 kohm), no matching needed")
    sheet.text(x + 200, 80, "they hold the drains of P1 and P2 at VREF like P3, so the three see equal VDS")
    sheet.text(x + 200, 100, "and channel-length modulation cancels (line 2.4 mV down to 0.1 mV at 125 C)")
    sheet.text(x + 200, 120, "bodies on vdd because this leaf has no vss port")

    sheet.res("RF", x + 600, 0, FILTER_RES_W, FILTER_RES_L, "vg", "vg_amp", "vdd")
    sheet.mos("pfet_01v8", "CF", x + 800, 0, FILTER_CAP_W, FILTER_CAP_L, "vdd", "vg_amp", "vdd", "vdd")
    sheet.text(x + 600, 60, "RF, CF: about 1 Mohm and 7 pF, a 20 kHz low-pass on Pamp's gate")
    sheet.text(x + 600, 80, "VG also biases the amplifier through Pamp, a positive local loop that took the")
    sheet.text(x + 600, 100, "phase margin from 68 to 23 degrees; the filter removes it near the loop's 0.2 MHz")

    unit_area = PMOS_W * PMOS_L
    sheet.text(0, -250, f"P1, P2, P3, Pamp: {UNITS_PER_BRANCH} units of W {PMOS_W} L {PMOS_L} each, "
                        f"WL {UNITS_PER_BRANCH * unit_area:.0f} um2 a branch: 0.2% current match")
    sheet.text(0, -220, "gm/ID 8 /V, Vdsat 0.2 V: P3 stays saturated with 0.35 V at 1.62 V")
    sheet.text(0, -190, "L near the top of the model's range keeps the output conductance low")

    y = 200
    for index, (net, value) in enumerate([("vg", "20f"), ("a", "10f"), ("b", "10f"), ("vref", "10f")]):
        sheet.wire_cap(f"C{index + 1}", index * 160, y, value, net, "vdd")
    sheet.text(0, y + 80, "wire loads return to vdd because this leaf has no vss port")
    sheet.write("bg_mirror")


if __name__ == "__main__":
    qarray()
    rarray()
    mirror()
