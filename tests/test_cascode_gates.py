# Cascode gate study tests

import shutil
from pathlib import Path

import pytest

from lichen import cascode_gates

ROOT = Path(__file__).resolve().parent.parent

BEFORE = """ac ss_cold: gain_high_db=19.047, gain_low_db=7.5247, step_db=11.522
ac ff: gain_high_db=19.933, gain_low_db=8.2108, step_db=11.723
sp ss_cold lowgain=0: idd_ma=7.792, s11_db=-14.606, k_min=297.46, delta_max=0.34978
sp ss_cold lowgain=1: idd_ma=7.9059, s11_db=-12.497, k_min=5281.6, delta_max=0.3456
sp ff lowgain=0: idd_ma=8.1077, s11_db=-15.522, k_min=182.53, delta_max=0.28982
sp ff lowgain=1: idd_ma=8.2796, s11_db=-11.719, k_min=4013, delta_max=0.28252
steer_split ss_cold: step_db=12.03, ron_m3_ohm=15.847, ron_m2b_ohm=15.847, switch_ohm=15.847
steer_split ff: step_db=12.561, ron_m3_ohm=10.642, ron_m2b_ohm=10.642, switch_ohm=10.642
row gain, met on the schematic: 19.0465 dB (at least 11) at ss_cold
"""

POLY = {"XM2": (16, 43.0), "XM2B": (44, 15.6), "XM3": (44, 15.6)}


def logs(folder, after):
    (folder / "before.log").write_text(BEFORE)
    (folder / "after.log").write_text(after)
    return folder / "before.log", folder / "after.log"


def test_finger_and_gate_resistance_known_values():
    # 48.2 ohm/sq x 5/(3 x 0.15) + 152 ohm
    assert cascode_gates.finger_resistance(5.0) == pytest.approx(687.56, abs=0.01)
    line = "XM2 load vcas casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16"
    assert cascode_gates.gate_resistance(line, "XM2") == pytest.approx((42.97, 16), abs=0.01)
    line = "XM2B load m2bgate casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=220 nf=44"
    assert cascode_gates.gate_resistance(line, "XM2B") == pytest.approx((15.63, 44), abs=0.01)


def test_apply_puts_the_poly_behind_each_gate(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    added = cascode_gates.apply(tmp_path)
    assert added["XM2"][0] == 32 and added["XM2"][1] == pytest.approx(13.1, abs=0.05)
    stage = (tmp_path / "design/lna_stage.spice").read_text()
    steer = (tmp_path / "design/lna_steer.spice").read_text()
    assert "RPOLYM2 vcas xm2_poly 13.1\nXM2 load xm2_poly casc vss" in stage
    assert "RPOLYM2B m2bgate xm2b_poly 4.8\nXM2B load xm2b_poly casc vss" in steer
    assert "RPOLYM3 m3gate xm3_poly 4.8\nXM3 vdd xm3_poly casc vss" in steer


def test_apply_twice_fails(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    cascode_gates.apply(tmp_path)
    with pytest.raises(cascode_gates.StudyError, match="gate is"):
        cascode_gates.apply(tmp_path)


def test_unchanged_runs_keep_the_fingers(tmp_path):
    before, after = logs(tmp_path, BEFORE)
    text = cascode_gates.report(before, after, POLY, "runs", "0")
    assert "can stay as drawn" in text
    assert "| ss_cold | M2B switch plus poly (ohm) | 15.85 | 31.45 | +15.60 ohm |" in text
    assert "| M2 | 16 | 688 | 43.0 |" in text and "| M2B | 44 | 686 | 15.6 |" in text


@pytest.mark.parametrize("old, new, reason", [
    ("k_min=297.46", "k_min=230", "K moves by -1.12 dB at ss_cold, lowgain=0"),
    ("k_min=4013", "k_min=1.2", "K falls to 1.20 at ff, lowgain=1"),
    ("step_db=11.723", "step_db=12.1", "the gain step moves by +0.38 dB at ff"),
])
def test_a_large_move_calls_for_a_redraw(tmp_path, old, new, reason):
    before, after = logs(tmp_path, BEFORE.replace(old, new))
    text = cascode_gates.report(before, after, POLY, "runs", "0")
    assert "must be redrawn" in text and f"- {reason}" in text


def test_a_step_inside_the_limit_keeps_the_fingers(tmp_path):
    before, after = logs(tmp_path, BEFORE.replace("step_db=11.723", "step_db=11.96"))
    assert "can stay as drawn" in cascode_gates.report(before, after, POLY, "runs", "0")


@pytest.mark.parametrize("after, message", [
    (BEFORE.replace("sp ff lowgain=1:", "sp ff lowgain=1 failed"), "no sp.k_min at ff lowgain=1"),
    (BEFORE.replace("step_db=11.522", "step_db=11.5.22"), "step_db is not a number"),
    (BEFORE.replace("gain_low_db=7.5247", "gain_low_db"), "unparsed figure"),
    ("", "no ac.gain_high_db at ss_cold"),
])
def test_missing_or_garbled_log_fails(tmp_path, after, message):
    before, after = logs(tmp_path, after)
    with pytest.raises(cascode_gates.StudyError, match=message):
        cascode_gates.report(before, after, POLY, "runs", "0")
