"""caldrift bench: calibrate with an offset planted, hold the code, and sweep temperature.

Each run is one piece of the bench: a calibration temperature (SIGNOFF_CAL_TEMP, -40 or 125 C) and an offset
(SIGNOFF_OFFSET_LSB, -12 or +12 steps of 0.25 mV at the amplifier's input). The part is powered up twice there with
the SAR acting, with no offset and with the offset planted, and each code is then held in closed loop from -40 to
125 C with its offset still planted. The offset part is judged against the offset-free part calibrated at the same
temperature: the spread of their difference over temperature, and the offset part's own box TC. The rows take the
worst over the four pieces.
"""
import os
import sys

from spicerun import ROOT, BenchError, box_tc_ppm, deck, replace_once, run_command_bench, simulate, sweep

CAL_BODY = ROOT / "benches" / "caldrift_cal.sp"
SWEEP_BODY = ROOT / "benches" / "caldrift_sweep.sp"
LSB = 0.25e-3
CAL_TEMPS = (-40, 125)
OFFSETS_LSB = (-12, 12)
# 15 C steps read the box TC at most 0.16 ppm/C and the drift at most 0.003 mV below 5 C steps (five corners),
# with the same codes, in a third of the sweep time
STEP_C = 15


def piece():
    """The calibration temperature and the offset of this run, from signoff's environment."""
    chosen = []
    for name, allowed in (("SIGNOFF_CAL_TEMP", CAL_TEMPS), ("SIGNOFF_OFFSET_LSB", OFFSETS_LSB)):
        text = os.environ.get(name)
        if text is None:
            raise BenchError(f"{name} is not set")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
        if value not in allowed:
            raise BenchError(f"{name} is {text}, not one of {', '.join(map(str, allowed))}")
        chosen.append(int(value))
    return tuple(chosen)


def drift_mv(temps, vrefs, free_temps, free_vrefs):
    """Spread over temperature of VREF(offset part) - VREF(offset-free part), in mV."""
    if temps != free_temps:
        raise BenchError("the two sweeps have different temperatures")
    difference = [a - b for a, b in zip(vrefs, free_vrefs)]
    return (max(difference) - min(difference)) * 1e3


def figures(part, free):
    """The bench's figures from the offset part's sweep and the offset-free part's, each (temps, vrefs)."""
    return {"tc_ppm": box_tc_ppm(*part), "err_mv": drift_mv(*part, *free)}


def measure(header, netlist, folder):
    cal_temp, offset_lsb = piece()
    cal_header = replace_once(header, r"^\.temp\s+\S+", f".temp {cal_temp}", ".temp")
    sweeps = {}
    for offset in (0, offset_lsb):
        label = f"t{cal_temp}_v{offset}".replace("-", "m")
        params = (("vos_lsb", offset), ("lsb", LSB))
        code = simulate(f"cal_{label}", deck(CAL_BODY, cal_header, netlist, params), folder, ("code",))["code"]
        params += (("code", int(code)), ("temp_step", STEP_C))
        sweeps[offset] = sweep(f"sweep_{label}", deck(SWEEP_BODY, header, netlist, params), folder)
        print(f"code_{label} = {int(code)}")
    return figures(sweeps[offset_lsb], sweeps[0])


def main():
    return run_command_bench("caldrift", measure)


if __name__ == "__main__":
    sys.exit(main())
