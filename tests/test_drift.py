import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import drift  # noqa: E402
from spicerun import BenchError  # noqa: E402

CELLS = """\
.subckt bg_mirror vdd vg a b vref isense
XP1[1] pa vg vdd vdd sky130_fd_pr__pfet_01v8 L=18.5 W=7.5 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XP1[0] pa vg vdd vdd sky130_fd_pr__pfet_01v8 L=18.5 W=7.5 ad='int((nf+1)/2) * W/nf * 0.29'
XP2[0] pb vg vdd vdd sky130_fd_pr__pfet_01v8 L=18.5 W=7.5
.ends
.subckt bg_rarray r1a r1b r2a r2b b
XR1 r1a r1b b sky130_fd_pr__res_high_po W=2 L=27
.ends
.subckt bg_qarray e1 e2 e3 vss
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
.subckt cal_dac vdd vss vflat
XMU0 bit0 ifl vss vss sky130_fd_pr__nfet_01v8 L=4 W=1
.ends
"""


def test_gate_shift_moves_only_the_named_devices():
    text = drift.shift_gate("bg_mirror", r"XP1\[\d\]", 2, 0.25e-3)(CELLS)
    assert "XP1[1] pa vg_drift vdd vdd sky130_fd_pr__pfet_01v8 L=18.5 W=7.5 ad='int((nf+1)/2) * W/nf * 0.29'" in text
    assert "XP1[0] pa vg_drift vdd" in text and "XP2[0] pb vg vdd" in text
    assert "vdrift vg_drift vg 2.500000e-04\n.ends" in text


def test_gate_shift_refuses_a_wrong_count():
    with pytest.raises(BenchError):
        drift.shift_gate("bg_mirror", r"XP1\[\d\]", 4, 0.25e-3)(CELLS)
    with pytest.raises(BenchError):
        drift.shift_gate("amp_stage", r"XML1", 1, 1e-3)(CELLS)


def test_r1_is_wrapped_with_a_source_that_follows_its_drop():
    text = drift.scale_r1(1e-3)(CELLS)
    assert ".subckt bg_rarray_drift r1a r1b r2a r2b b\nXR1 r1a r1b b" in text
    assert ".subckt bg_rarray r1a r1b r2a r2b b\nxarray r1a r1b_inner r2a r2b b bg_rarray_drift\n" in text
    assert "edrift r1b_inner r1b r1a r1b_inner 1.000000e-03" in text


def test_pnp_shift_replaces_the_emitters_devices_and_adds_the_copy(monkeypatch):
    kit = Path(__file__).resolve().parent / "fixtures" / "drift_pnp.spice"
    monkeypatch.setattr(drift, "KIT_BJT", kit)
    text = drift.shift_pnp("e2", 2, draw_is=0.5)(CELLS)
    assert text.count("pnp_drift draw_is=0.5 draw_bf=0 m=1 mult=1") == 2
    assert "XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40" in text
    assert ".subckt pnp_drift c b e mult=1 draw_is=0 draw_bf=0" in text
    assert "mismatch_factor*draw_is/sqrt(mult)" in text and "mismatch_factor*draw_bf/sqrt(mult)" in text
    with pytest.raises(BenchError):
        drift.shift_pnp("e3", 1, draw_is=1)(CELLS)


def test_own_mismatch_sets_the_cells_switch():
    text = drift.own_mismatch("cal_dac")(CELLS)
    assert ".subckt cal_dac vdd vss vflat MC_MM_SWITCH=1\n" in text
    assert text.count("MC_MM_SWITCH") == 1


def test_drift_sigma_of_single_and_opposed_terms():
    assert drift.drift_sigma([[0.0, 0.0, 1.0]]) == pytest.approx(1.0, rel=0.02)
    assert drift.drift_sigma([[-1.0, 0.0, 1.0]]) == pytest.approx(2.0, rel=0.02)
    # two equal independent ramps add as a root-sum-square
    assert drift.drift_sigma([[-1.0, 0.0, 1.0]] * 2) == pytest.approx(2.0 * 2 ** 0.5, rel=0.02)


def test_errors_against_the_free_part():
    temps = [-40.0 + 15 * k for k in range(12)]
    free = (16, temps, [1.2] * 12)
    part = (17, temps, [1.2 + 1e-5 * (t - 27) for t in temps])
    code, error = drift.errors(part, free)
    assert code == 17
    assert error == pytest.approx([-0.67, 0.0, 0.98])
