from schlib import Sheet

N, NL, PL, PH = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt"

s = Sheet()
s.text(0, -740, "Calibration switches around the error amplifier", 0.3)
ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "a"), ("iopin", "b"), ("iopin", "inp_amp"),
         ("iopin", "amp_out"), ("iopin", "vg"), ("ipin", "tie"), ("ipin", "hold")]
for i, (kind, net) in enumerate(ports):
    s.port(kind, 0, -680 + 30 * i, net)

s.text(200, -740, "SW_SEL, closed while tie is low", 0.25)
s.mos(NL, "M1", 200, -640, 4, 0.15, "b", "tieb", "inp_amp", "vss", "lvt, W 4: 7 kohm at 0.85 V, ss_cold")
s.mos(PL, "M2", 200, -500, 2, 0.35, "inp_amp", "tie", "b", "vdd", "lvt, W 2: takes over above 1 V")

s.text(600, -740, "SW_TIE, closed while tie is high", 0.25)
s.mos(NL, "M3", 600, -640, 4, 0.15, "a", "tie", "inp_amp", "vss", "twin of M1")
s.mos(PL, "M4", 600, -500, 2, 0.35, "inp_amp", "tieb", "a", "vdd", "twin of M2")

s.text(1200, -740, "SW_HOLD, closed while hold is low", 0.25)
s.text(1200, -710, "VG sits at 0.3 to 0.8 V with this core, too low for a PMOS switch")
s.mos(N, "M5", 1200, -640, 6, 0.35, "amp_out", "holdb", "hold_mid", "vss",
      "W 6: M5 and M6 in series 0.7 kohm at VG 0.3 V, ss_cold", nf=2)
s.mos(N, "M6", 1200, -500, 6, 0.35, "vg", "holdb", "hold_mid", "vss",
      "twin of M5, nf 2 puts one drain strip on vg (junction leakage)", nf=2)
s.mos(PH, "M7", 1200, -340, 0.42, 0.15, "hold_mid", "hold_lateb", "vdd", "vdd",
      "minimum: hold_mid at vdd keeps VGS of M6 at -VG")

s.text(1800, -740, "local inverters", 0.25)
s.mos(PH, "M8", 1800, -640, 0.84, 0.15, "tieb", "tie", "vdd", "vdd", "hvt: off leakage at ff_hot")
s.mos(N, "M9", 1800, -520, 0.42, 0.15, "tieb", "tie", "vss", "vss", "minimum, logic")
s.mos(PH, "M10", 2100, -640, 1, 0.15, "holdb", "hold", "vdd", "vdd", "hvt: off leakage at ff_hot")
s.mos(N, "M11", 2100, -520, 0.42, 0.15, "holdb", "hold", "vss", "vss", "minimum, logic")
s.mos(PH, "M12", 2400, -640, 0.42, 0.5, "hold_late", "holdb", "vdd", "vdd", "L 0.5: delay for M7")
s.mos(N, "M13", 2400, -520, 0.42, 0.5, "hold_late", "holdb", "vss", "vss", "L 0.5: delay for M7")

s.text(2700, -740, "M7 turns on only after M5 and M6 are off, and turns off at once", 0.25)
s.mos(PH, "M14", 2700, -640, 0.42, 0.15, "hold_lateb", "hold", "vdd", "vdd", "hvt, minimum, logic")
s.mos(PH, "M15", 2900, -640, 0.42, 0.15, "hold_lateb", "hold_late", "vdd", "vdd", "hvt, minimum, logic")
s.mos(N, "M16", 2700, -520, 0.42, 0.15, "hold_lateb", "hold", "n1", "vss", "minimum, logic")
s.mos(N, "M17", 2700, -400, 0.42, 0.15, "n1", "hold_late", "vss", "vss", "minimum, logic")

s.write("cal_switch")
