# Input sizing formula tests

import math

import pytest

from lichen import input_sizing


def test_noise_factor_without_gate_noise():
    # F = 1 + T/290 (Q/Qc + A/Q); with Q = 2, A = 0.4 and Qc = 10 the bracket is 0.4
    factor = input_sizing.noise_factor(2.0, 0.4)
    assert factor == pytest.approx(1 + input_sizing.TEMPERATURE / 290 * 0.4)


def test_optimum_without_gate_noise_is_root_of_a_qc():
    drain_coefficient = 0.25
    best = math.sqrt(drain_coefficient * input_sizing.COIL_Q)
    at_best = input_sizing.noise_factor(best, drain_coefficient)
    assert at_best < input_sizing.noise_factor(best * 1.2, drain_coefficient)
    assert at_best < input_sizing.noise_factor(best / 1.2, drain_coefficient)


def test_gate_noise_shape_at_known_q():
    # 1 - 2|c| chi + chi^2 (Q^2 + 1) is 1.50 at Q = 2.71 for chi = 0.32 and |c| = 0.55
    q, a = 2.71, 1.0
    bracket = (input_sizing.noise_factor(q, a, 0.32, 0.55) - 1) / (input_sizing.TEMPERATURE / 290) - q / input_sizing.COIL_Q
    assert bracket * q == pytest.approx(1.50, abs=0.01)
