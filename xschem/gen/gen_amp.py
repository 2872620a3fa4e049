import sys

from schlib import Sheet

P = dict(
    pair_w=40, pair_l=1, pair_nf=2,
    unit_w=16, unit_l=2, n_bias=6, n_tail=2, n_sink=10, sink_w=26, sink_l=6,
    load_w=4, load_l=10,
    out_w=6, out_l=2,
    keep_segments=6, keep_l=500,
    rz_w=1, rz_l=200, cc_side=45, div_l=400,
)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = int(v) if v.isdigit() else float(v)


def amp_pair():
    s = Sheet()
    for i, (kind, net) in enumerate([("ipin", "inp"), ("ipin", "inn"), ("iopin", "d1"), ("iopin", "d2"),
                                     ("iopin", "tail"), ("iopin", "vss")]):
        s.port(kind, -200, -200 + 40 * i, net)
    w, l = P["pair_w"], P["pair_l"]
    why = f"WL {2*w*l:g} um2 a side for 0.7 mV sigma dVT. W/L {2*w/l:g} a side holds VGS low, so the tail keeps its headroom at 125 C"
    s.text(0, -300, "Input pair, each side in two equal halves for a common-centroid quad")
    for i, (name, d, g) in enumerate([("M1A", "d1", "inp"), ("M2A", "d2", "inn"),
                                      ("M2B", "d2", "inn"), ("M1B", "d1", "inp")]):
        s.mos("nfet_01v8_lvt", name, 100 + 300 * i, 0, w, l, d, g, "tail", "vss",
              why if i == 0 else "same as M1A", nf=P["pair_nf"])
    s.write("amp_pair")


def amp_stage():
    s = Sheet()
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "d1"), ("iopin", "d2"), ("iopin", "tail"),
             ("opin", "out"), ("iopin", "ibias"), ("iopin", "dacp"), ("iopin", "dacn"),
             ("ipin", "ccoff"), ("ipin", "park")]
    for i, (kind, net) in enumerate(ports):
        s.port(kind, -300, -400 + 40 * i, net)
    uw, ul = P["unit_w"], P["unit_l"]

    # bias diode and keep-alive
    s.text(0, -520, "Bias diode and keep-alive")
    for i in range(P["n_bias"]):
        s.mos("nfet_01v8", f"MB{i+1}", 100 + 200 * i, -400, uw, ul, "ibias", "ibias", "vss", "vss",
              f"{P['n_bias']} units of W {uw:g} L {ul:g} take ibias and the keep-alive. Wide units give the tail a low Vdsat" if i == 0 else None)
    nodes = ["vdd"] + [f"keep{i+1}" for i in range(P["keep_segments"] - 1)] + ["ibias"]
    for i in range(P["keep_segments"]):
        s.res(f"RK{i+1}", 1500 + 150 * i, -400, 0.35, P["keep_l"], nodes[i], nodes[i + 1], "vss",
              f"{P['keep_segments']} x 0.5 Mohm give about 0.4 uA that does not depend on VG" if i == 0 else None)

    # tail and second-stage sink
    s.text(0, -220, "Tail and output sink")
    for i in range(P["n_tail"]):
        s.mos("nfet_01v8", f"MT{i+1}", 100 + 200 * i, -100, uw, ul, "tail", "ibias", "vss", "vss",
              f"{P['n_tail']} units for a 1.1 uA tail" if i == 0 else None)
    for i in range(P["n_sink"]):
        s.mos("nfet_01v8", f"MN{i+1}", 100 + 200 * (i + P["n_tail"]), -100, P["sink_w"], P["sink_l"], "out", "ibias", "vss",
              "vss", f"{P['n_sink']} x W {P['sink_w']:g} L {P['sink_l']:g} sink about 5.3 uA. Long L for output resistance" if i == 0 else None)

    # mirror load
    s.text(0, 80, "Mirror load")
    lw, ll = P["load_w"], P["load_l"]
    s.mos("pfet_01v8_lvt", "ML1", 100, 200, lw, ll, "d1", "d2", "vdd", "vdd",
          f"WL {lw*ll:g} um2 in strong inversion. Its gm is a quarter of the pair's, so it adds 0.5 mV sigma of offset")
    s.mos("pfet_01v8_lvt", "ML2", 500, 200, lw, ll, "d2", "d2", "vdd", "vdd", "same as ML1")

    # second stage and park
    s.text(1000, 80, "Second stage and park")
    s.mos("pfet_01v8_lvt", "MP2", 1000, 200, P["out_w"], P["out_l"], "out", "d1", "source2", "vdd",
          "VSG at 5 uA close to the load's, so d1 and d2 sit together. Small gate keeps d1 fast in calibration")
    s.mos("pfet_01v8", "MS", 1000, 0, 4, 0.15, "source2", "park", "vdd", "vdd",
          "park cuts the pull-up. Wide, so it drops only a few mV")
    s.mos("nfet_01v8", "MK", 1400, 200, 2, 0.15, "out", "park", "vss", "vss",
          "park holds out at vss")

    # Miller compensation, switched
    s.text(0, 380, "Miller branch, opened at d1 when ccoff is high")
    s.mos("nfet_01v8", "MCN", 100, 500, 1, 0.15, "d1", "ccon", "miller1", "vss", "minimum transmission gate")
    s.mos("pfet_01v8", "MCP", 500, 500, 1, 0.15, "d1", "ccoff", "miller1", "vdd", None)
    s.res("RZ", 900, 500, P["rz_w"], P["rz_l"], "miller1", "miller2", "vss",
          "about 70 kohm, above 1/gm2, puts the zero in the left half plane")
    side = P["cc_side"]
    s.mim("CC", 1200, 500, side, side, "miller2", "out", f"{side} x {side} um, about 4 pF, keeps the loop UGF near half the VG pole")
    s.mos("nfet_01v8", "MIN", 1500, 500, 0.42, 0.15, "ccon", "ccoff", "vss", "vss", "minimum inverter")
    s.mos("pfet_01v8", "MIP", 1800, 500, 0.84, 0.15, "ccon", "ccoff", "vdd", "vdd", None)

    # preamplifier load
    s.text(1000, 620, "Calibration load on out")
    s.text(1000, 650, "The divider centres out at vdd/2 and cuts the second-stage gain, so d1 recovers within a microsecond after a full-scale code.")
    s.mos("pfet_01v8", "MUP", 1000, 800, 1, 0.15, "divider_top", "ccon", "vdd", "vdd", "minimum switch")
    s.res("RUP", 1300, 800, 0.35, P["div_l"], "divider_top", "out", "vss",
          f"W 0.35 L {P['div_l']:g} is about {P['div_l']:g} kohm a side, 2 uA only while calibrating")
    s.res("RDN", 1600, 800, 0.35, P["div_l"], "out", "divider_bottom", "vss", None)
    s.mos("nfet_01v8", "MDN", 1900, 800, 1, 0.15, "divider_bottom", "ccoff", "vss", "vss", None)

    # DAC taps and wire loads
    s.text(0, 980, "DAC taps and wire estimates")
    s.metal("RT1", 100, 1100, 0.5, 1, "d1", "dacp", "metal strap, dacp is d1")
    s.metal("RT2", 400, 1100, 0.5, 1, "d2", "dacn", "metal strap, dacn is d2")
    s.wire_cap("CW1", 700, 1100, "20f", "out")
    s.wire_cap("CW2", 900, 1100, "5f", "d1")
    s.wire_cap("CW3", 1100, 1100, "5f", "d2")
    s.write("amp_stage")


amp_pair()
amp_stage()
