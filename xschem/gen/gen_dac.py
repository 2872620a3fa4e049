import sys

from schlib import Sheet

P = dict(diode_w=22, diode_l=4, n_diode=2, unit_w=0.5, unit_l=20)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = float(v) if "." in v else int(v)

s = Sheet()
ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias")] + [("ipin", f"trim{k}") for k in range(5)] + \
        [("iopin", "dacp"), ("iopin", "dacn"), ("ipin", "cal")]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -300, -400 + 40 * i, net)

s.text(0, -560, "The LSB is PTAT because the unit current follows the PTAT bias while the pair's gm stays flat. A flat LSB needs a flat unit current (VREF over a resistor, for example).")
s.text(0, -530, "A set bit steers its units to dacn and a clear bit to dacp. MUF always feeds dacp, so code 16 is balanced.")

# reference diode
for i in range(P["n_diode"]):
    s.mos("nfet_01v8", f"MD{i+1}", 100 + 300 * i, -400, P["diode_w"], P["diode_l"], "ibias", "ibias", "vss", "vss",
          f"W/L {P['n_diode']*P['diode_w']/P['diode_l']:g} against {P['unit_w']/P['unit_l']:g} a unit, about 2 nA a unit for a 0.25 mV LSB" if i == 0 else None)

# unit sinks, one row per bit
uw, ul = P["unit_w"], P["unit_l"]
s.text(0, -220, "Unit sinks, one instance a unit")
s.mos("nfet_01v8", "MUF", 100, -100, uw, ul, "dacp", "ibias", "vss", "vss", "fixed unit on dacp")
for k in range(5):
    for j in range(2 ** k):
        x = 100 + 200 * j
        y = 100 + 200 * k
        s.mos("nfet_01v8", f"MU{k}_{j}", x, y, uw, ul, f"bit{k}", "ibias", "vss", "vss",
              "long L for a small current, 4% sigma a unit" if (k, j) == (0, 0) else None)

# calibration-only unit
s.text(0, 1300, "MUC adds one unit to dacp during the search only (cal high) and dumps it to vdd otherwise.")
s.text(0, 1330, "The SAR truncates, and the search sees about 0.4 LSB less than the closed loop needs, so without it")
s.text(0, 1360, "the residual runs from 0.4 to 1.4 LSB. One unit centres it near zero.")
s.mos("nfet_01v8", "MUC", 100, 1450, uw, ul, "calunit", "ibias", "vss", "vss", "same as a unit")
s.mos("nfet_01v8", "MSC1", 400, 1450, 0.42, 0.5, "dacp", "cal", "calunit", "vss", "as the steering switches")
s.mos("nfet_01v8", "MSC2", 700, 1450, 0.42, 0.5, "vdd", "calb", "calunit", "vss", None)
s.mos("nfet_01v8", "MICN", 1000, 1450, 0.42, 0.15, "calb", "cal", "vss", "vss", None)
s.mos("pfet_01v8", "MICP", 1300, 1450, 0.84, 0.15, "calb", "cal", "vdd", "vdd", None)

# steering switches and their inverters
s.text(3600, -220, "Steering switches and trim inverters")
for k in range(5):
    y = 100 + 200 * k
    s.mos("nfet_01v8", f"MSN{k}", 3600, y, 0.42, 0.5, "dacn", f"trim{k}", f"bit{k}", "vss",
          "L 0.5 for low leakage at 125 C" if k == 0 else None)
    s.mos("nfet_01v8", f"MSP{k}", 3900, y, 0.42, 0.5, "dacp", f"trimb{k}", f"bit{k}", "vss", None)
    s.mos("nfet_01v8", f"MIN{k}", 4200, y, 0.42, 0.15, f"trimb{k}", f"trim{k}", "vss", "vss",
          "minimum inverter" if k == 0 else None)
    s.mos("pfet_01v8", f"MIP{k}", 4500, y, 0.84, 0.15, f"trimb{k}", f"trim{k}", "vdd", "vdd", None)
s.write("cal_dac")
