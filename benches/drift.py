"""drift bench, outside CI: the drift of a calibrated part over temperature, one device group at a time."""
import math
import os
import random
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicerun import (NOMINAL_C, ROOT, BenchError, at, deck, replace_once, run_command_bench, simulate, sweep,
                      without_mismatch)

CAL_BODY = ROOT / "benches" / "caldrift_cal.sp"
SWEEP_BODY = ROOT / "benches" / "caldrift_sweep.sp"
OVERRIDE_BODY = ROOT / "benches" / "drift_override.sp"
KIT_BJT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_bjt.spice"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
# the same sweep as tccal, so the drift is read the way the tccal bench reads it
STEP_C = 15
TEMPS = (("m40", -40.0), ("27", NOMINAL_C), ("125", 125.0))
LSB = 0.25e-3
JOBS = int(os.environ.get("DRIFT_JOBS", "3"))
DAC_SEEDS = (11, 12, 13, 14, 15, 16)
PNP_SEEDS = (21, 22, 23, 24, 25, 26)

# Kit sigmas: delvto = sw_mm_vth0 / sqrt(W L mult) in V with W and L in um (models_global.spice)
AVT_PFET = 5.856e-3
AVT_PFET_LVT = 1.089e-2
AVT_NFET = 3.356e-3
AVT_NFET_LVT = 5.456e-3
# a mirror device is four W 7.5 L 18.5 units, Psense one W 3.75 unit
SIGMA_MIRROR = AVT_PFET / math.sqrt(7.5 * 18.5 * 4)
SIGMA_PSENSE = AVT_PFET / math.sqrt(3.75 * 18.5)
# ML1 against ML2, each W 4 L 10
SIGMA_LOAD = AVT_PFET_LVT / math.sqrt(4 * 10) * math.sqrt(2)
# MT (two W 8 L 2 units) against MB (one). nfet_01v8 scales its draw by the kit's size factor, 1.022 at W 8 L 2.
SIGMA_TAIL = AVT_NFET * 1.022 / math.sqrt(8 * 2) * math.sqrt(1 / 2 + 1)
# the pair: two W 40 L 2 devices a side
SIGMA_PAIR = AVT_NFET_LVT / math.sqrt(40 * 2 * 2) * math.sqrt(2)
# A res_high_po unit of W 2 L 27: a body of 325 Ohm/sq over 27.247 / 1.999 squares with 2.06 % / sqrt(W L), and a
# head of 345.8 Ohm/sq over 1 / 2.155 with 6.3 % / sqrt(W). R1 is 4 units and R2 39.
R_BODY = 325.0 * 27.247 / 1.999
R_HEAD = 345.83 / 2.155
SIGMA_UNIT = math.hypot(R_BODY * 0.0206 / math.sqrt(2 * 27), R_HEAD * 0.063 / math.sqrt(2)) / (R_BODY + R_HEAD)
SIGMA_RATIO = SIGMA_UNIT * math.sqrt(1 / 4 + 1 / 39)


# netlist edits

def subckt_span(text, cell):
    """Start and end offsets of one .subckt block, with its .ends line."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise BenchError(f"no .subckt {cell} in the netlist")
    return match.start(), match.end()


def edit_subckt(text, cell, edit):
    start, end = subckt_span(text, cell)
    return text[:start] + edit(text[start:end]) + text[end:]


def before_ends(block, lines):
    return re.sub(r"(?m)^(\.ends\b)", lambda match: "".join(line + "\n" for line in lines) + match[1], block, count=1)


def shift_gate(cell, instance, count, volts):
    """A source of volts in series with the gate of every instance whose name matches, all on one gate net."""

    def edit(block):
        gates, lines = set(), block.split("\n")
        found = 0
        for number, line in enumerate(lines):
            words = line.split()
            if words and re.fullmatch(instance, words[0], re.I):
                gates.add(words[2])
                lines[number], found = re.sub(r"^(\S+\s+\S+\s+\S+)", r"\1_drift", line), found + 1
        if len(gates) != 1 or found != count:
            raise BenchError(f"{cell}: expected {count} devices {instance} on one gate, "
                             f"found {found} on {sorted(gates)}")
        gate = gates.pop()
        return before_ends("\n".join(lines), [f"vdrift {gate}_drift {gate} {volts:.6e}"])

    return lambda text: edit_subckt(text, cell, edit)


def scale_r1(delta):
    """R1 times (1 + delta) at every temperature: a source in series with R1 that follows R1's own drop."""

    def edit(text):
        start, end = subckt_span(text, "bg_rarray")
        block = text[start:end]
        ports = re.match(r"(?i)\.subckt\s+bg_rarray\s+([^\n]*)", block)[1].split()
        if "r1b" not in ports:
            raise BenchError("bg_rarray has no port r1b")
        block = re.sub(r"(?i)^\.subckt\s+bg_rarray\b", ".subckt bg_rarray_drift", block, count=1)
        block = re.sub(r"(?im)^\.ends\b.*$", ".ends bg_rarray_drift", block, count=1)
        inner = " ".join("r1b_inner" if port == "r1b" else port for port in ports)
        wrapper = (f".subckt bg_rarray {' '.join(ports)}\nxarray {inner} bg_rarray_drift\n"
                   f"edrift r1b_inner r1b r1a r1b_inner {delta:.6e}\n.ends bg_rarray\n")
        return text[:start] + block + wrapper + text[end:]

    return edit


def pnp_copy():
    """The kit's pnp as pnp_drift, with its two mismatch draws as parameters in place of AGAUSS."""
    found = re.search(rf"(?ms)^\.subckt\s+{PNP}\b.*?^\.ends\s+{PNP}\s*$", KIT_BJT.read_text())
    if not found:
        raise BenchError(f"no {PNP} in {KIT_BJT}")
    text = found[0].replace(PNP, "pnp_drift", 1).replace(f".ends {PNP}", ".ends pnp_drift")
    line = ".subckt pnp_drift c b e mult=1 draw_is=0 draw_bf=0"
    text, count = re.subn(r"(?m)^\.subckt\s+pnp_drift\s+c b e mult=1", line, text)
    if count != 1:
        raise BenchError(f"{KIT_BJT}: the .subckt line of {PNP} has other ports")
    for name in ("bf", "is"):
        text, count = re.subn(rf"(?m)^(\+ mm_{name} = .*?)MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)", rf"\1draw_{name}", text)
        if count != 1:
            raise BenchError(f"{KIT_BJT}: mm_{name} of {PNP} not found")
    return text


def shift_pnp(emitter, count, draw_is=0.0, draw_bf=0.0):
    """Every pnp of bg_qarray on this emitter net replaced by pnp_drift with its draws set."""

    def edit(block):
        lines, found = block.split("\n"), 0
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) > 4 and words[4] == PNP and words[3] == emitter:
                lines[number] = line.replace(PNP, f"pnp_drift draw_is={draw_is:.6g} draw_bf={draw_bf:.6g}", 1)
                found += 1
        if found != count:
            raise BenchError(f"bg_qarray: expected {count} pnps on {emitter}, found {found}")
        return "\n".join(lines)

    return lambda text: edit_subckt(text, "bg_qarray", edit) + pnp_copy()


def own_mismatch(cell):
    """The kit's mismatch inside one cell only: its .subckt line sets MC_MM_SWITCH=1 while the header holds 0."""

    def edit(block):
        if block.split("\n")[1].startswith("+"):
            raise BenchError(f"{cell}: its .subckt line goes on to a second line")
        return re.sub(r"(?i)^(\.subckt\s+\S+[^\n]*)", r"\1 MC_MM_SWITCH=1", block, count=1)

    return lambda text: edit_subckt(text, cell, edit)


# the terms: name, group, netlist edit, extra deck parameters, seed, and their use. A "shift" is a 1-sigma move
# that the sums take with a Gaussian weight, a "sample" a draw of the kit's own mismatch in one cell, and a
# "check" is printed only: the pnps' own kit samples against their shifts, and two shifts run the other way.

def terms():
    shifts = [
        ("p1", "mirror", shift_gate("bg_mirror", r"XP1\[\d\]", 4, SIGMA_MIRROR), ()),
        ("p2", "mirror", shift_gate("bg_mirror", r"XP2\[\d\]", 4, SIGMA_MIRROR), ()),
        ("p3", "mirror", shift_gate("bg_mirror", r"XP3\[\d\]", 4, SIGMA_MIRROR), ()),
        ("psense", "mirror", shift_gate("bg_mirror", r"XPsense", 1, SIGMA_PSENSE), ()),
        ("r1", "resistors", scale_r1(SIGMA_RATIO), ()),
        ("q1_is", "pnp", shift_pnp("e1", 1, draw_is=1), ()),
        ("q1_bf", "pnp", shift_pnp("e1", 1, draw_bf=1), ()),
        ("q2_is", "pnp", shift_pnp("e2", 8, draw_is=1 / math.sqrt(8)), ()),
        ("q2_bf", "pnp", shift_pnp("e2", 8, draw_bf=1 / math.sqrt(8)), ()),
        ("q3_is", "pnp", shift_pnp("e3", 1, draw_is=1), ()),
        ("q3_bf", "pnp", shift_pnp("e3", 1, draw_bf=1), ()),
        ("pair", "pair", None, (("vos_lsb", SIGMA_PAIR / LSB),)),
        ("load", "load", shift_gate("amp_stage", r"XML1", 1, SIGMA_LOAD), ()),
        ("tail", "tail", shift_gate("amp_stage", r"XMT\[\d\]", 2, SIGMA_TAIL), ()),
    ]
    checks = [
        ("p2_neg", "reversed", shift_gate("bg_mirror", r"XP2\[\d\]", 4, -SIGMA_MIRROR), ()),
        ("q1_is_neg", "reversed", shift_pnp("e1", 1, draw_is=-1), ()),
    ]
    return ([(name, group, edit, params, None, "shift") for name, group, edit, params in shifts]
            + [(f"dac_s{seed}", "dac", own_mismatch("cal_dac"), (), seed, "sample") for seed in DAC_SEEDS]
            + [(name, group, edit, params, None, "check") for name, group, edit, params in checks]
            + [(f"pnp_kit_s{seed}", "pnp_kit", own_mismatch("bg_qarray"), (), seed, "check") for seed in PNP_SEEDS])


# runs

def run_part(label, header, netlist, folder, edit=None, params=(), seed=None):
    """Calibrate at 27 C, hold the code, sweep; the code and the sweep. Each part works in its own folder."""
    folder = Path(folder) / label
    folder.mkdir(parents=True, exist_ok=True)
    if edit:
        path = folder / "cells.spice"
        path.write_text(edit(Path(netlist).read_text()))
        netlist = str(path)
    if seed is not None:
        header = replace_once(header, r"^\.option\s+seed=\d+", f".option seed={seed}", "seed")
    cal_header = replace_once(header, r"^\.temp\s+\S+", f".temp {NOMINAL_C:g}", ".temp")
    params = (("vos_lsb", 0), ("lsb", LSB)) + tuple(params)
    code = int(simulate("cal", deck(CAL_BODY, cal_header, netlist, params), folder, ("code",))["code"])
    temps, vrefs = sweep("sweep", deck(SWEEP_BODY, header, netlist, params + (("code", code), ("temp_step", STEP_C))),
                         folder)
    return code, temps, vrefs


def check_override(header, netlist, folder):
    """A cell's own MC_MM_SWITCH must reach the kit's devices inside it, both ways, before a cell's samples use it.

    Twelve diode-connected nfet_01v8 of W 1 L 1 in a cell that sets the switch to 1 must spread by about the
    kit's sigma (3.356 mV times the kit's size factor of 1.348 at W 1 L 1) and draw the same under either header,
    and twelve in a cell that sets it to 0 must sit on the mismatch-free one under either header.
    """
    folder = Path(folder) / "override"
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"{side}{n}" for side in ("on", "off") for n in range(12)] + ["plain"]
    runs = {}
    for switch in (0, 1):
        text = replace_once(header, r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", f".param MC_MM_SWITCH={switch}",
                            "MC_MM_SWITCH")
        runs[switch] = simulate(f"header{switch}", deck(OVERRIDE_BODY, text, netlist), folder, names)
    free = runs[0]["plain"]
    sigma_on = statistics.stdev(runs[0][f"on{n}"] for n in range(12))
    moved = max(abs(runs[0][f"on{n}"] - runs[1][f"on{n}"]) for n in range(12))
    worst_off = max(abs(run[f"off{n}"] - free) for run in runs.values() for n in range(12))
    if not 0.5 < sigma_on / (AVT_NFET * 1.348) < 2 or moved > 1e-9 or worst_off > 1e-9:
        raise BenchError(f"a cell's own MC_MM_SWITCH does not act: {sigma_on * 1e3:.3f} mV sigma where it is 1, "
                         f"{moved * 1e3:.4f} mV between headers, "
                         f"{worst_off * 1e3:.4f} mV off the free part where it is 0")
    return {"override_sigma_mv": sigma_on * 1e3, "override_off_mv": worst_off * 1e3}


def errors(part, free):
    """The code, and the part's error against the mismatch-free part at -40, 27 and 125 C in mV."""
    code, temps, vrefs = part
    _, free_temps, free_vrefs = free
    if temps != free_temps:
        raise BenchError("the sweeps have different temperatures")
    return code, [(at(temps, vrefs, temp) - at(temps, free_vrefs, temp)) * 1e3 for _, temp in TEMPS]


def spread(values):
    return max(values) - min(values)


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values) / len(values))


def drift_sigma(vectors, draws=20000):
    """rms of the drift (largest less smallest error) when each 1-sigma vector gets its own Gaussian weight."""
    if not vectors:
        return 0.0
    generator = random.Random(1)
    drifts = []
    for _ in range(draws):
        weights = [generator.gauss(0.0, 1.0) for _ in vectors]
        drifts.append(spread([sum(weight * vector[k] for weight, vector in zip(weights, vectors))
                              for k in range(len(TEMPS))]))
    return rms(drifts)


def measure(header, netlist, folder):
    free_header = without_mismatch(header)
    results = {}
    only = os.environ.get("DRIFT_ONLY")
    chosen = [term for term in terms() if not only or term[1] in only.split(",")]
    if any(seed is not None for _, _, _, _, seed, _ in chosen):
        results.update(check_override(free_header, netlist, folder))

    with ThreadPoolExecutor(JOBS) as pool:
        free = pool.submit(run_part, "free", free_header, netlist, folder)
        parts = {name: pool.submit(run_part, name, free_header, netlist, folder, edit, params, seed)
                 for name, _, edit, params, seed, _ in chosen}
        free = free.result()
        parts = {name: part.result() for name, part in parts.items()}

    results.update({"code_free": free[0], "vref_free_27": at(free[1], free[2], NOMINAL_C)})
    groups = {}
    for name, group, _, _, _, use in chosen:
        code, error = errors(parts[name], free)
        for (suffix, _), value in zip(TEMPS, error):
            results[f"{name}_err_{suffix}_mv"] = value
        results[f"{name}_drift_mv"] = spread(error)
        results[f"{name}_code"] = code
        groups.setdefault((group, use), []).append(error)

    # shifts add with Gaussian weights; samples give their rms directly
    sigmas, vectors = {}, []
    for (group, use), members in groups.items():
        if use == "shift":
            sigma = drift_sigma(members)
            vectors += members
        else:
            sigma = rms([spread(error) for error in members])
        if use != "check":
            sigmas[group] = sigma
        if group != "reversed":
            results[f"{group}_drift_sigma_mv"] = sigma
    results["rss_drift_sigma_mv"] = math.sqrt(sum(value ** 2 for value in sigmas.values()))
    results["linear_drift_sigma_mv"] = drift_sigma(vectors)
    results["total_drift_sigma_mv"] = math.sqrt(results["linear_drift_sigma_mv"] ** 2 + sigmas.get("dac", 0.0) ** 2)
    return results


def main():
    return run_command_bench("drift", measure)


if __name__ == "__main__":
    sys.exit(main())
