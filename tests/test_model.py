# Noise model tests

import math
from pathlib import Path

import pytest

from lichen import model

CASES = Path(__file__).parent / "cases"


def fit_case(**changes):
    fit = model.read_fit("tt", CASES / "model_fit")
    fit.update(changes)
    return fit


# Hand equations

def test_gate_noise_optimum_and_shape():
    # chi_d 0.32 and |c| 0.55 with no coil loss
    best = model.optimum_q(chi=0.32, correlation=0.55)
    assert best == pytest.approx(2.71, abs=0.005)
    assert model.drain_shape(best, 0.32, 0.55) == pytest.approx(1.50, abs=0.005)


def test_shape_without_gate_noise_is_one():
    assert model.drain_shape(3.0) == 1.0
    assert model.drain_shape(3.0, 0.32, 0.55) != pytest.approx(1.0, abs=0.1)


def test_hand_factor_known_values():
    # F = 1 + Q/Qc + A/Q, with Q 2, A 0.4 and Qc 10 at 290 K
    assert model.hand_noise_factor(2.0, 0.4, 10.0) == pytest.approx(1.4)
    # T/290 scales the whole bracket
    assert model.hand_noise_factor(2.0, 0.4, 10.0, scale=2.0) == pytest.approx(1.8)
    assert model.thermal_scale(290 - model.KELVIN) == pytest.approx(1.0)
    assert model.thermal_scale(27) == pytest.approx(300.15 / 290)


def test_optimum_without_gate_noise_is_root_of_a_qc():
    a, coil_q = 0.25, 10.0
    best = model.optimum_q(a, coil_q)
    assert best == pytest.approx(math.sqrt(2.5))
    at_best = model.hand_noise_factor(best, a, coil_q)
    assert at_best == pytest.approx(1 + 2 * math.sqrt(a / coil_q))
    assert at_best < model.hand_noise_factor(best * 1.05, a, coil_q)
    assert at_best < model.hand_noise_factor(best / 1.05, a, coil_q)


def test_optimum_with_gate_noise_and_coil_loss_is_the_minimum():
    a, coil_q, chi, correlation = 0.3, 10.0, 0.4, 0.55
    best = model.optimum_q(a, coil_q, chi, correlation)
    grid = [best * (0.5 + step / 100) for step in range(101)]
    found = min(grid, key=lambda q: model.hand_noise_factor(q, a, coil_q, chi, correlation))
    assert found == pytest.approx(best, rel=0.006)


def test_quality_factor_and_drain_coefficient():
    # 1 pF at 50 ohm and 2.45 GHz, gm 80 mS and gamma gdo 120 mS
    assert model.quality_factor(1e-12) == pytest.approx(1.2992, rel=1e-3)
    a = model.drain_coefficient(0.08, 1e-12, 0.12)
    assert a == pytest.approx(model.OMEGA0 * 1e-12 / 0.08 * 1.5)


def test_gate_noise_chi_from_fit():
    fit = fit_case(gm_s=0.05, gdo_s=0.1)
    assert model.gate_noise_chi(fit, 2.0) == pytest.approx(0.5 * math.sqrt(0.4))


# Whole amplifier

def test_loop_reduces_to_the_series_form_with_no_parasitic():
    cin, cb = 0.9e-12, 9.8e-12
    series = (model.source_impedance(cb) + model.degeneration())
    assert model.input_loop(cin, 0.0, cb) == pytest.approx(1 + 1j * model.OMEGA0 * cin * series)


def test_drain_term_at_match_is_a_over_q():
    # a lossless, matched and resonant input gives (T/290) A/Q exactly
    gm, cin, temp_c = 0.08, 0.8e-12, 27.0
    omega = model.OMEGA0
    ls = model.SOURCE_OHM * cin / gm
    lg = 1 / (omega**2 * cin) - ls
    loop = model.SOURCE_OHM + 1j * omega * (lg + ls) + 1 / (1j * omega * cin)
    assert loop == pytest.approx(model.SOURCE_OHM)
    gamma_gdo = 0.12
    density = 4 * model.BOLTZMANN * (temp_c + model.KELVIN) * gamma_gdo
    term = density * abs(1j * omega * cin * loop) ** 2 / gm**2 / (4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHM)
    a = model.drain_coefficient(gm, cin, gamma_gdo)
    assert term == pytest.approx(model.thermal_scale(temp_c) * a / model.quality_factor(cin))


def test_thermal_terms_scale_with_temperature():
    cold = model.terms(fit_case(temp_c=290 - model.KELVIN))
    hot = model.terms(fit_case(temp_c=580 - model.KELVIN))
    for name in ("lg_loss", "ls_loss", "load", "rfeed"):
        assert hot[name] == pytest.approx(2 * cold[name])
    # measured densities already hold their temperature
    for name in ("drain", "cascode", "follower"):
        assert hot[name] == pytest.approx(cold[name])


def test_coil_loss_terms_known_values():
    found = model.terms(fit_case(temp_c=290 - model.KELVIN))
    assert found["lg_loss"] == pytest.approx(model.OMEGA0 * 5.2e-9 / 10 / 50)
    assert found["ls_loss"] == pytest.approx(model.OMEGA0 * 0.5e-9 / 10 / 50)


def test_more_drain_noise_raises_the_figure():
    base = model.noise_figure_db(fit_case())
    noisier = model.noise_figure_db(fit_case(drain_noise_a2_hz=2 * 1.85e-21))
    assert noisier > base + 0.3
    found = model.terms(fit_case())
    doubled = model.terms(fit_case(drain_noise_a2_hz=2 * 1.85e-21))
    assert doubled["drain"] == pytest.approx(2 * found["drain"])


def test_figure_of_the_typed_case():
    # the typed record is rounded from the tt fit, whose model read 2.37 dB
    assert model.noise_figure_db(fit_case()) == pytest.approx(2.37, abs=0.05)


# Worst corner

def test_worst_corner_either_order():
    assert model.worst_corner({"tt": 0.1, "ss": 0.3}) == "ss"
    assert model.worst_corner({"ss": 0.3, "tt": 0.1}) == "ss"
    assert model.worst_corner({"tt": 0.3, "ss": 0.1}) == "tt"
    with pytest.raises(model.FitError):
        model.worst_corner({})


def test_corners_table_names_the_worst(capsys):
    model.corners_table(CASES / "model_fit")
    assert "worst: 0.210 dB at ss_cold" in capsys.readouterr().out


# Records

def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(model.FitError, match="no fit recorded"):
        model.read_fit("ss", tmp_path)


def test_garbled_file_fails():
    with pytest.raises(model.FitError, match="gm_s is not a number"):
        model.read_fit("tt", CASES / "model_garbled")


def test_missing_parameter_fails():
    with pytest.raises(model.FitError, match="missing cin_f"):
        model.read_fit("tt", CASES / "model_incomplete")


def test_unknown_corner_fails():
    with pytest.raises(model.FitError, match="unknown corner"):
        model.read_fit("nokit", CASES / "model_fit")


def test_command_line(capsys):
    assert model.main(["nf", "--corner", "tt", "--q", "3", "--runs", str(CASES / "model_fit")]) == 0
    out = capsys.readouterr().out
    assert "Q = 3.000" in out and "noise-optimal Q" in out


@pytest.mark.parametrize("runs, corner", [
    ("model_fit", "nokit"), ("model_garbled", "tt"), ("model_incomplete", "tt"), ("nowhere", "tt"),
])
def test_command_line_fails(runs, corner, capsys):
    assert model.main(["nf", "--corner", corner, "--runs", str(CASES / runs)]) != 0
    assert "model error" in capsys.readouterr().err
