from schlib import Sheet

N, NL, P, PH = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"

s = Sheet()
s.text(0, -740, "Preamplifier, StrongARM latch and set-reset latch, all off with en low", 0.3)
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "en"),
         ("opin", "out")]
for i, (kind, net) in enumerate(ports):
    s.port(kind, 0, -680 + 30 * i, net)

# preamplifier: keeps the latch kickback off inp and inn
s.text(200, -1200, "preamplifier, about 8 V/V; it takes the latch kickback, so inp and inn stay quiet", 0.25)
s.res("R1", 300, -1120, 0.5, 128, "vdd", "pre_n", "vss", "80 kohm load: gain about 6 at 4 uA a side")
s.res("R2", 600, -1120, 0.5, 128, "vdd", "pre_p", "vss", "twin of R1")
s.mos(NL, "M34", 280, -1010, 8, 1, "pre_n", "inp", "ptail", "vss",
      "WL 8 um2: 35 fF on inp, offset sigma 4 mV. lvt keeps the tail up at 0.8 V input", nf=2)
s.mos(NL, "M35", 580, -1010, 8, 1, "pre_p", "inn", "ptail", "vss", "twin of M34", nf=2)
s.res("R3", 450, -920, 0.5, 64, "ptail", "pfoot", "vss", "40 kohm tail: about 8 uA at tt without a bias line")
s.mos(N, "M37", 800, -1120, 5, 5, "vss", "pre_n", "vss", "vss",
      "MOS capacitor, about 0.2 pF: soaks up the latch kickback")
s.mos(N, "M38", 1000, -1120, 5, 5, "vss", "pre_p", "vss", "vss", "twin of M37")
s.mos(N, "M36", 430, -830, 2, 0.15, "pfoot", "en", "vss", "vss", "W 2: no current with en low, drop small against R3")

# latch core, x from 200
s.text(200, -740, "latch", 0.25)
s.mos(P, "M1", 200, -640, 1, 0.15, "on", "clki", "vdd", "vdd", "W 1: resets node on within 1 ns")
s.mos(P, "M2", 200, -520, 1, 0.15, "dp", "clki", "vdd", "vdd", "W 1: resets node dp within 1 ns")
s.mos(P, "M3", 460, -640, 1, 0.15, "on", "op", "vdd", "vdd", "W 1: regeneration, twin of M4")
s.mos(P, "M4", 720, -640, 1, 0.15, "op", "on", "vdd", "vdd", "W 1: regeneration, twin of M3")
s.mos(P, "M5", 980, -640, 1, 0.15, "op", "clki", "vdd", "vdd", "twin of M1")
s.mos(P, "M6", 980, -520, 1, 0.15, "dn", "clki", "vdd", "vdd", "twin of M2")
s.mos(N, "M7", 460, -400, 2, 0.3, "on", "op", "dp", "vss", "L 0.3: less mismatch than minimum length")
s.mos(N, "M8", 720, -400, 2, 0.3, "op", "on", "dn", "vss", "twin of M7")
s.mos(N, "M9", 460, -280, 4, 0.5, "dp", "pre_p", "tail", "vss",
      "WL 2 um2: small kickback, its offset is divided by the preamplifier gain")
s.mos(N, "M10", 720, -280, 4, 0.5, "dn", "pre_n", "tail", "vss", "twin of M9")
s.mos(N, "M11", 590, -160, 4, 0.5, "tail", "clki", "vss", "vss", "L 0.5: low leakage with en low")

# clock gate
s.text(1300, -740, "clock gate", 0.25)
s.mos(PH, "M12", 1300, -640, 0.42, 0.15, "clkn", "clk", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(PH, "M13", 1500, -640, 0.42, 0.15, "clkn", "en", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(N, "M14", 1300, -520, 0.42, 0.15, "clkn", "clk", "g1", "vss", "minimum, logic")
s.mos(N, "M15", 1300, -400, 0.42, 0.15, "g1", "en", "vss", "vss", "minimum, logic")
s.mos(PH, "M16", 1700, -640, 2, 0.15, "clki", "clkn", "vdd", "vdd", "W 2: drives the four reset gates")
s.mos(N, "M17", 1700, -520, 1, 0.15, "clki", "clkn", "vss", "vss", "W 1: drives the tail")

# output buffers: equal NAND loads on on and op whatever the latch holds
s.text(2000, -740, "buffers, equal loads on on and op", 0.25)
s.mos(PH, "M18", 2000, -640, 0.42, 0.15, "onb", "on", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(PH, "M19", 2200, -640, 0.42, 0.15, "onb", "vdd", "vdd", "vdd", "tied on: same load as M23")
s.mos(N, "M20", 2000, -520, 0.42, 0.15, "onb", "on", "b1", "vss", "minimum, logic")
s.mos(N, "M21", 2000, -400, 0.42, 0.15, "b1", "vdd", "vss", "vss", "tied on: same load as M25")
s.mos(PH, "M22", 2500, -640, 0.42, 0.15, "opb", "op", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(PH, "M23", 2700, -640, 0.42, 0.15, "opb", "en", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(N, "M24", 2500, -520, 0.42, 0.15, "opb", "op", "b2", "vss", "minimum, logic")
s.mos(N, "M25", 2500, -400, 0.42, 0.15, "b2", "en", "vss", "vss", "minimum, logic")

# set-reset latch: out = nor(opb, outb), outb = nor(onb, out)
s.text(3000, -740, "set-reset latch, en low forces opb high and out low", 0.25)
s.mos(PH, "M26", 3000, -640, 0.42, 0.15, "r1", "opb", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(PH, "M27", 3000, -520, 0.42, 0.15, "out", "outb", "r1", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(N, "M28", 3000, -400, 0.42, 0.15, "out", "opb", "vss", "vss", "minimum, logic")
s.mos(N, "M29", 3200, -400, 0.42, 0.15, "out", "outb", "vss", "vss", "minimum, logic")
s.mos(PH, "M30", 3500, -640, 0.42, 0.15, "r2", "onb", "vdd", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(PH, "M31", 3500, -520, 0.42, 0.15, "outb", "out", "r2", "vdd", "hvt, minimum: off leakage at ff_hot")
s.mos(N, "M32", 3500, -400, 0.42, 0.15, "outb", "onb", "vss", "vss", "minimum, logic")
s.mos(N, "M33", 3700, -400, 0.42, 0.15, "outb", "out", "vss", "vss", "minimum, logic")

s.write("cal_comp")
