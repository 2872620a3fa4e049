"""caldrift bench: calibrate with an offset planted, hold the code, and sweep temperature.

For each calibration temperature (-40 and 125 C) the part is powered up three times with the SAR acting, with
-12, 0 and +12 steps of offset planted at the amplifier's input. Each code is then held in closed loop from -40 to
125 C with its offset still planted. The offset part is judged against the offset-free part calibrated at the same
temperature: the spread of their difference over temperature, and the offset part's own box TC.
"""
import sys

from spicerun import ROOT, BenchError, box_tc_ppm, deck, replace_once, run_command_bench, simulate, sweep

CAL_BODY = ROOT / "benches" / "caldrift_cal.sp"
SWEEP_BODY = ROOT / "benches" / "caldrift_sweep.sp"
LSB = 0.25e-3
CAL_TEMPS = (-40, 125)
OFFSETS_LSB = (-12, 12)


def drift_mv(temps, vrefs, free_temps, free_vrefs):
    """Spread over temperature of VREF(offset part) - VREF(offset-free part), in mV."""
    if temps != free_temps:
        raise BenchError("the two sweeps have different temperatures")
    difference = [a - b for a, b in zip(vrefs, free_vrefs)]
    return (max(difference) - min(difference)) * 1e3


def figures(sweeps):
    """The bench's figures from {(cal_temp, offset_lsb): (temps, vrefs)}; the worst case over both picks."""
    tcs, drifts = [], []
    for cal_temp in CAL_TEMPS:
        free = sweeps[(cal_temp, 0)]
        for offset in OFFSETS_LSB:
            temps, vrefs = sweeps[(cal_temp, offset)]
            tcs.append(box_tc_ppm(temps, vrefs))
            drifts.append(drift_mv(temps, vrefs, *free))
    return {"tc_ppm": max(tcs), "err_mv": max(drifts)}


def measure(header, netlist, folder):
    sweeps = {}
    for cal_temp in CAL_TEMPS:
        cal_header = replace_once(header, r"^\.temp\s+\S+", f".temp {cal_temp}", ".temp")
        for offset in (0,) + OFFSETS_LSB:
            label = f"t{cal_temp}_v{offset}".replace("-", "m")
            params = (("vos_lsb", offset), ("lsb", LSB))
            code = simulate(f"cal_{label}", deck(CAL_BODY, cal_header, netlist, params), folder, ("code",))["code"]
            sweeps[(cal_temp, offset)] = sweep(
                f"sweep_{label}", deck(SWEEP_BODY, header, netlist, params + (("code", int(code)),)), folder)
            print(f"code_{label} = {int(code)}")
    return figures(sweeps)


def main():
    return run_command_bench("caldrift", measure)


if __name__ == "__main__":
    sys.exit(main())
