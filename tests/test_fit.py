# Model fit tests

import pytest

from lichen import fit, model

OMEGA = model.OMEGA0


def linear_device(gm, cin, cgs, cb, drive=1.0):
    """Port currents of a linear device behind Cb, deg grounded."""
    gate = drive * cb / (cb + cin)
    current_in = 1j * OMEGA * cin * gate
    current_deg = (gm + 1j * OMEGA * cgs) * gate
    return current_in, current_deg


def test_input_figures_recover_a_linear_device():
    current_in, current_deg = linear_device(0.075, 0.9e-12, 0.6e-12, 9.8e-12)
    found = fit.input_figures(current_in, current_deg, 9.8e-12)
    assert found["gm"] == pytest.approx(0.075, rel=1e-9)
    assert found["cin"] == pytest.approx(0.9e-12, rel=1e-9, abs=0)
    assert found["gate"] == pytest.approx(9.8 / 10.7)


def test_input_figures_catch_a_wrong_cb():
    current_in, current_deg = linear_device(0.075, 0.9e-12, 0.6e-12, 9.8e-12)
    found = fit.input_figures(current_in, current_deg, 2 * 9.8e-12)
    assert found["cin"] != pytest.approx(0.9e-12, rel=0.02, abs=0)


def test_drain_conductance_of_a_resistor():
    # a linear channel of 80 mS, 5 mV either side of zero
    assert fit.drain_conductance(0.08 * 0.005, -0.08 * 0.005, 0.005) == pytest.approx(0.08)
    assert fit.drain_conductance(-0.08 * 0.005, 0.08 * 0.005, 0.005) == pytest.approx(-0.08)


def test_cascode_gain_is_the_current_ratio():
    assert fit.cascode_gain(0.9 * 0.075 * 0.5, 0.075, 0.5) == pytest.approx(0.9)


def test_gate_parasitic_recovers_a_known_value():
    gm, cin, cb, cascode = 0.075, 0.94e-12, 9.85e-12, 0.97 - 0.19j
    for cp in (0.05e-12, 0.22e-12, 0.4e-12):
        gain = cascode * model.transconductance(gm, cin, cp, cb)
        assert fit.gate_parasitic(gain, gm, cin, cb, cascode) == pytest.approx(cp, rel=1e-4, abs=0)


def test_gate_parasitic_out_of_reach_fails():
    gm, cin, cb = 0.075, 0.94e-12, 9.85e-12
    with pytest.raises(fit.FitFailed):
        fit.gate_parasitic(10.0, gm, cin, cb, 1.0)


def test_cascode_noise_removes_m1_and_rl():
    temp_c, conductance = 27.0, 0.01
    thermal = 4 * model.BOLTZMANN * (temp_c + model.KELVIN) * conductance
    drain, gain, own = 2e-21, 0.9, 5e-23
    load = abs(gain) ** 2 * drain + thermal + own
    assert fit.cascode_noise(load, drain, gain, conductance, temp_c) == pytest.approx(own, rel=1e-6, abs=0)


def test_garbled_figure_fails():
    with pytest.raises(fit.FitFailed):
        fit.figures_of("gm = 0.07.5\n")
    assert fit.figures_of("gm = 0.075\nnoise\n") == {"gm": 0.075}


def test_simulation_missing_a_figure_fails(tmp_path):
    deck = "missing figure\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(fit.FitFailed, match="missing"):
        fit.run("case", deck, tmp_path, ["wanted"])
    assert fit.run("case", deck, tmp_path, ["other"]) == {"other": 1.0}


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() != 0
