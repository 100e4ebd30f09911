# Noise model tests

import math
import re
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
    # 2.5 ohm of Rg + Rsrc adds 0.05, scaled with the rest
    assert model.hand_noise_factor(2.0, 0.4, 10.0, series=0.05) == pytest.approx(1.45)
    assert model.hand_noise_factor(2.0, 0.4, 10.0, scale=2.0, series=0.05) == pytest.approx(1.9)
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

def test_source_impedance_and_degeneration_known_values():
    network = fit_case()
    omega = model.OMEGA0
    reactance = omega * 5.2e-9 - 1 / (omega * 9.85e-12)
    # Rs 50, R_Lg 8.0 and Rg + Rsrc 2.5
    assert model.source_impedance(network) == pytest.approx(complex(60.5, reactance), rel=1e-12)
    assert model.degeneration(network) == pytest.approx(complex(0.77, omega * 0.5e-9), rel=1e-12)


def test_series_resistance_sits_in_the_gate_loop():
    with_series = model.source_impedance(fit_case())
    without = model.source_impedance(fit_case(rseries_ohm=0.0))
    assert with_series - without == pytest.approx(2.5, rel=1e-9)
    assert model.degeneration(fit_case()) == model.degeneration(fit_case(rseries_ohm=0.0))


def test_loop_reduces_to_the_series_form_with_no_parasitic():
    network = fit_case()
    cin = 0.9e-12
    series = model.source_impedance(network) + model.degeneration(network)
    assert model.input_loop(network, cin, 0.0) == pytest.approx(1 + 1j * model.OMEGA0 * cin * series)


def test_transconductance_falls_with_series_resistance():
    # about 2 % of the current gain for 2.5 ohm near resonance
    gm, cin, cp = 0.0749, 9.38e-13, 2.19e-13
    with_series = abs(model.transconductance(fit_case(), gm, cin, cp))
    without = abs(model.transconductance(fit_case(rseries_ohm=0.0), gm, cin, cp))
    assert 0.95 < with_series / without < 0.99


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
    for name in ("lg_loss", "ls_loss", "series", "load", "rfeed"):
        assert hot[name] == pytest.approx(2 * cold[name])
    # measured densities already hold their temperature
    for name in ("drain", "cascode", "follower"):
        assert hot[name] == pytest.approx(cold[name])


def test_input_network_terms_known_values():
    found = model.terms(fit_case(temp_c=290 - model.KELVIN))
    assert found["lg_loss"] == pytest.approx(8.0 / 50)
    assert found["ls_loss"] == pytest.approx(0.77 / 50)
    assert found["series"] == pytest.approx(2.5 / 50)
    hot = model.terms(fit_case())
    assert hot["series"] == pytest.approx(300.15 / 290 * 2.5 / 50)


def test_terms_follow_the_recorded_coils():
    base = model.terms(fit_case(temp_c=290 - model.KELVIN))
    lossier = model.terms(fit_case(temp_c=290 - model.KELVIN, lg_ohm=16.0, ls_ohm=1.54))
    assert lossier["lg_loss"] == pytest.approx(2 * base["lg_loss"])
    assert lossier["ls_loss"] == pytest.approx(2 * base["ls_loss"])
    assert model.coil_quality(fit_case()) == pytest.approx(model.OMEGA0 * 5.2e-9 / 8.0)


def test_more_drain_noise_raises_the_figure():
    base = model.noise_figure_db(fit_case())
    noisier = model.noise_figure_db(fit_case(drain_noise_a2_hz=2 * 1.85e-21))
    assert noisier > base + 0.3
    found = model.terms(fit_case())
    doubled = model.terms(fit_case(drain_noise_a2_hz=2 * 1.85e-21))
    assert doubled["drain"] == pytest.approx(2 * found["drain"])


def test_figure_of_the_typed_case():
    # without Rseries and with the coils of Q 10, the model before the series term read 2.333 dB
    assert model.noise_figure_db(fit_case()) == pytest.approx(2.555, abs=0.002)
    old = fit_case(rseries_ohm=0.0, lg_ohm=8.00478, ls_ohm=0.76969)
    assert model.noise_figure_db(old) == pytest.approx(2.333, abs=0.002)


def test_series_resistance_costs_about_a_tenth_of_a_db_an_ohm():
    # its own term and the gain it takes from every term after M1
    cost = (model.noise_figure_db(fit_case()) - model.noise_figure_db(fit_case(rseries_ohm=0.0))) / 2.5
    assert cost == pytest.approx(0.089, abs=0.003)


def test_hand_figure_carries_the_series_term():
    # the terms after M1 also move with the gain, so take them out first
    def after_m1(fit):
        found = model.terms(fit)
        return sum(found[name] for name in ("ls_loss", "cascode", "load", "follower", "rfeed"))

    fit, plain = fit_case(), fit_case(rseries_ohm=0.0)
    q = model.quality_factor(fit["cin_f"])
    step = model.noise_factor_at_q(fit, q) - model.noise_factor_at_q(plain, q)
    step -= after_m1(fit) - after_m1(plain)
    assert step == pytest.approx(model.thermal_scale(27) * 2.5 / 50, rel=1e-9)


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


def write_case(folder, change):
    text = (CASES / "model_fit" / "model_tt.txt").read_text()
    (folder / "model_tt.txt").write_text(change(text))


@pytest.mark.parametrize("key", ["lg_h", "lg_ohm", "ls_h", "ls_ohm", "rseries_ohm"])
def test_missing_network_figure_fails(tmp_path, key):
    write_case(tmp_path, lambda text: "".join(line for line in text.splitlines(True)
                                              if not line.startswith(f"{key} =")))
    with pytest.raises(model.FitError, match=f"missing {key}"):
        model.read_fit("tt", tmp_path)


@pytest.mark.parametrize("line, message", [
    ("rseries_ohm = -2.5", "rseries_ohm must not be negative"),
    ("rseries_ohm = 2.5.0", "rseries_ohm is not a number"),
    ("rseries_ohm = nan", "rseries_ohm is not finite"),
    ("rseries_ohm =", "not a 'name = value' line"),
])
def test_garbled_series_resistance_fails(tmp_path, line, message):
    write_case(tmp_path, lambda text: text.replace("rseries_ohm = 2.5", line))
    with pytest.raises(model.FitError, match=message):
        model.read_fit("tt", tmp_path)


@pytest.mark.parametrize("line", ["lg_h = 0", "lg_ohm = -8.0", "ls_h = -5.0e-10"])
def test_coil_figures_must_be_positive(tmp_path, line):
    key = line.split()[0]
    write_case(tmp_path, lambda text: "".join(line + "\n" if old.startswith(f"{key} =") else old
                                              for old in text.splitlines(True)))
    with pytest.raises(model.FitError, match=f"{key} must be positive"):
        model.read_fit("tt", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(model.FitError, match="unknown corner"):
        model.read_fit("nokit", CASES / "model_fit")


def test_command_line(capsys):
    assert model.main(["nf", "--corner", "tt", "--q", "3", "--runs", str(CASES / "model_fit")]) == 0
    out = capsys.readouterr().out
    assert "Q = 3.000" in out and "noise-optimal Q" in out
    assert "Lg = 5.2 nH" in out and "Rg + Rsrc = 2.5 ohm" in out


@pytest.mark.parametrize("runs, corner", [
    ("model_fit", "nokit"), ("model_garbled", "tt"), ("model_incomplete", "tt"), ("nowhere", "tt"),
])
def test_command_line_fails(runs, corner, capsys):
    assert model.main(["nf", "--corner", corner, "--runs", str(CASES / runs)]) != 0
    assert "model error" in capsys.readouterr().err


# Drain loop with casc held

def null_emf(fit, gm):
    """Port EMF that cancels 1 A of drain noise, from the nodes rfin, gate and source."""
    import numpy as np
    omega = model.OMEGA0
    outside = model.SOURCE_OHM + fit["lg_ohm"] + fit["rseries_ohm"] + 1j * omega * fit["lg_h"]
    zs = model.degeneration(fit)
    cb, shunt = fit["cb_f"], fit["rfin_ground_f"]
    through = fit["gate_source_f"] + fit["gate_drain_f"]
    ground = fit["gate_ground_f"]
    matrix = np.array([
        [1 / outside, -(1 / outside + 1j * omega * (shunt + cb)), 1j * omega * cb, 0],
        [0, 1j * omega * cb, -1j * omega * (cb + ground + through), 1j * omega * through],
        [0, 0, 1j * omega * through, -(1j * omega * through + 1 / zs)],
        [0, 0, -gm, gm]], complex)
    return np.linalg.solve(matrix, np.array([0, 0, 0, 1], complex))[0]


def test_drain_loop_matches_the_nodes():
    fit = fit_case(rfin_ground_f=83e-15, cb_f=10.3e-12, gate_source_f=0.43e-12,
                   gate_drain_f=0.17e-12, gate_ground_f=0.19e-12)
    gm = fit["gm_s"]
    assert abs(model.drain_loop(fit)) / gm == pytest.approx(abs(null_emf(fit, gm)), rel=1e-9)
    doubled = fit_case(**{**fit, "gate_source_f": 0.86e-12})
    assert abs(model.drain_loop(doubled)) != pytest.approx(abs(model.drain_loop(fit)), rel=0.05)


def test_drain_loop_without_rfin_capacitance_is_the_signal_loop():
    fit = fit_case()
    assert model.drain_loop(fit) == pytest.approx(model.input_loop(fit, fit["cin_f"], fit["cp_f"]),
                                                  rel=1e-9)
    loaded = fit_case(rfin_ground_f=83e-15)
    assert abs(model.drain_loop(loaded)) != pytest.approx(abs(model.drain_loop(fit)), rel=0.02)


@pytest.mark.parametrize("line, message", [
    ("rfin_ground_f = -1e-15", "rfin_ground_f must not be negative"),
    ("gate_source_f = 0", "gate_source_f must be positive"),
    ("gate_drain_f = -1e-13", "gate_drain_f must not be negative"),
])
def test_garbled_drain_loop_figure_fails(tmp_path, line, message):
    name = line.split(" = ")[0]
    text = (CASES / "model_fit" / "model_tt.txt").read_text()
    text = re.sub(rf"^{name} = .*$", line, text, flags=re.M)
    (tmp_path / "model_tt.txt").write_text(text)
    with pytest.raises(model.FitError, match=message):
        model.read_fit("tt", tmp_path)


def test_missing_drain_loop_figure_fails(tmp_path):
    text = (CASES / "model_fit" / "model_tt.txt").read_text()
    (tmp_path / "model_tt.txt").write_text(re.sub(r"^gate_drain_f = .*\n", "", text, flags=re.M))
    with pytest.raises(model.FitError, match="missing gate_drain_f"):
        model.read_fit("tt", tmp_path)
