"""tccal bench: box TC of one mismatch sample calibrated at 27 C and held, against the mismatch-free part.

Both parts run through caldrift's decks with no offset planted: a power-up with the SAR acting gives the code,
and a DC sweep from -40 to 125 C holds it in closed loop. The mismatch-free part is a second pair of ngspice runs
on the same header with MC_MM_SWITCH set to 0, because d_cosim cannot start twice in one process.
"""
import sys

from spicerun import (NOMINAL_C, ROOT, BenchError, at, box_tc_ppm, deck, replace_once, run_command_bench, simulate,
                      sweep, without_mismatch)

CAL_BODY = ROOT / "benches" / "caldrift_cal.sp"
SWEEP_BODY = ROOT / "benches" / "caldrift_sweep.sp"
NO_OFFSET = (("vos_lsb", 0), ("lsb", 0.25e-3))
# 15 C steps read the box TC at most 0.16 ppm/C below 5 C steps (20 samples at tt) in a third of the sweep time
STEP_C = 15
ERROR_TEMPS = (("m40", -40.0), ("27", NOMINAL_C), ("125", 125.0))


def figures(code, temps, vrefs, code_free, free_temps, free_vrefs):
    """The sample's figures and the mismatch-free part's, from the two codes and the two sweeps."""
    if temps != free_temps:
        raise BenchError("the two sweeps have different temperatures")
    result = {"tc_ppm": box_tc_ppm(temps, vrefs), "code": code, "vref_27": at(temps, vrefs, NOMINAL_C)}
    for name, temp in ERROR_TEMPS:
        result[f"err_{name}_mv"] = (at(temps, vrefs, temp) - at(temps, free_vrefs, temp)) * 1e3
    errors = [result[f"err_{name}_mv"] for name, _ in ERROR_TEMPS]
    result["drift_mv"] = max(errors) - min(errors)
    result.update({"tc_free_ppm": box_tc_ppm(temps, free_vrefs), "code_free": code_free,
                   "vref_free_27": at(temps, free_vrefs, NOMINAL_C)})
    return result


def calibrate_and_sweep(label, header, netlist, folder):
    """The code that a power-up at 27 C finds, and the closed-loop sweep that holds it."""
    cal_header = replace_once(header, r"^\.temp\s+\S+", f".temp {NOMINAL_C:g}", ".temp")
    code = int(simulate(f"cal_{label}", deck(CAL_BODY, cal_header, netlist, NO_OFFSET), folder, ("code",))["code"])
    params = NO_OFFSET + (("code", code), ("temp_step", STEP_C))
    temps, vrefs = sweep(f"sweep_{label}", deck(SWEEP_BODY, header, netlist, params), folder)
    return code, temps, vrefs


def measure(header, netlist, folder):
    sample = calibrate_and_sweep("sample", header, netlist, folder)
    free = calibrate_and_sweep("free", without_mismatch(header), netlist, folder)
    return figures(*sample, *free)


def main():
    return run_command_bench("tccal", measure)


if __name__ == "__main__":
    sys.exit(main())
