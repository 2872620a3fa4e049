"""mc bench: one mismatch sample's power-up calibration against the same part without mismatch.

The SAR runs in Icarus through d_cosim, which cannot start a second time in one ngspice process, so the
mismatch-free run is a second ngspice process on the same header with MC_MM_SWITCH set to 0. The uncalibrated
VREF of each comes from a DC operating point at code 16, because VREF's filter is still charging when the
power-up reaches the search.
"""
import sys

from spicerun import ROOT, deck, run_command_bench, simulate, without_mismatch

BODY = ROOT / "benches" / "mc_body.sp"
UNCAL_BODY = ROOT / "benches" / "mc_uncal.sp"
NAMES = ("vref_cal", "code")
UNCAL_NAMES = ("vref_uncal",)


def figures(sample, nominal):
    """The mc bench's figures from the two runs: the calibrated error is a magnitude, the uncalibrated one signed."""
    return {
        "vref_err_mv": abs(sample["vref_cal"] - nominal["vref_cal"]) * 1e3,
        "vref_uncal_mv": (sample["vref_uncal"] - nominal["vref_uncal"]) * 1e3,
        "vref_nominal": nominal["vref_cal"],
        "code_sample": sample["code"],
        "code_nominal": nominal["code"],
    }


def measure(header, netlist, folder):
    runs = {}
    for label, part in (("sample", header), ("nominal", without_mismatch(header))):
        runs[label] = simulate(label, deck(BODY, part, netlist), folder, NAMES)
        runs[label].update(simulate(f"{label}_uncal", deck(UNCAL_BODY, part, netlist), folder, UNCAL_NAMES))
    return figures(runs["sample"], runs["nominal"])


def main():
    return run_command_bench("mc_pair", measure)


if __name__ == "__main__":
    sys.exit(main())
