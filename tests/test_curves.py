# Datasheet curve tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lichen import curves
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.45e9


def tone_through_range_change(step_at=25e-9, stop=60e-9):
    """A 10 mV tone in, and out a tone at 20 dB that falls to 8 dB and rises 3 mV in DC at step_at."""
    time = np.arange(0, stop, 2e-12)
    port = 0.01 * np.sin(2 * np.pi * FREQUENCY * time)
    after = time >= step_at
    amplitude = np.where(after, 0.025, 0.1)
    out = 0.55 + 0.003 * after + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    return time, out, port


# Range change

@pytest.mark.parametrize("phase", [0.0, 0.7, 1.6, 3.0])
def test_tone_fit_over_one_cycle_with_a_ramp(phase):
    time = np.arange(0, 2e-9, 2e-12)
    value = 0.3 + 0.05 * time / 1e-9 + 0.02 * np.sin(2 * np.pi * FREQUENCY * time + phase)
    amplitude = curves.tone_fit_amplitude(time, value, FREQUENCY, 0.2e-9, 0.2e-9 + 1 / FREQUENCY)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


def test_range_change_levels_and_gains_of_known_tone():
    time, out, port = tone_through_range_change()
    rows = curves.range_change(time, out, port, FREQUENCY)
    before = np.argmin(np.abs(rows["time_ns"] - 10.0))
    after = np.argmin(np.abs(rows["time_ns"] - 40.0))
    print(f"before: {rows['out_dc_mv'][before]:.3f} mV, {rows['gain_db'][before]:.3f} dB")
    print(f"after: {rows['out_dc_mv'][after]:.3f} mV, {rows['gain_db'][after]:.3f} dB")

    # mV, not V, and the step upwards
    assert rows["out_dc_mv"][before] == pytest.approx(550.0, abs=0.01)
    assert rows["out_dc_mv"][after] == pytest.approx(553.0, abs=0.01)

    # 0.1 / 0.01 is 20 dB, 0.025 / 0.01 is 7.96 dB
    assert rows["gain_db"][before] == pytest.approx(20.0, abs=0.01)
    assert rows["gain_db"][after] == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_range_change_has_a_row_for_each_cycle():
    time, out, port = tone_through_range_change()
    rows = curves.range_change(time, out, port, FREQUENCY)
    assert len(rows["time_ns"]) == math.floor(time[-1] * FREQUENCY)
    assert rows["time_ns"][0] == pytest.approx(0.5e9 / FREQUENCY)
    assert np.allclose(np.diff(rows["time_ns"]), 1e9 / FREQUENCY)


def test_range_change_of_two_cycle_windows():
    time, out, port = tone_through_range_change()
    rows = curves.range_change(time, out, port, FREQUENCY, cycles=2)
    assert np.allclose(np.diff(rows["time_ns"]), 2e9 / FREQUENCY)
    assert rows["gain_db"][3] == pytest.approx(20.0, abs=0.01)


def test_range_change_without_input_tone_fails():
    time, out, port = tone_through_range_change()
    with pytest.raises(MeasureError):
        curves.range_change(time, out, np.zeros_like(port), FREQUENCY)


def test_range_change_of_too_short_a_run_fails():
    time, out, port = tone_through_range_change(stop=0.3e-9)
    with pytest.raises(MeasureError):
        curves.range_change(time, out, port, FREQUENCY)


# Frequency sweeps

def test_sweep_of_known_case():
    base = CASES / "curves"
    rows = curves.sweep(base / "sp_high", base / "sp_low", base / "ac")
    assert rows["freq_ghz"] == pytest.approx([2.40, 2.45, 2.50])
    assert rows["s11_high_db"] == pytest.approx([-20.0] * 3, abs=1e-6)
    assert rows["s11_low_db"] == pytest.approx([20 * math.log10(0.2)] * 3, abs=1e-6)
    assert rows["gain_high_db"] == pytest.approx([20.0] * 3, abs=1e-6)
    assert rows["gain_low_db"] == pytest.approx([20 * math.log10(2.5)] * 3, abs=1e-6)

    # input noise of 4kTR at 290 K is a noise factor of 2
    assert rows["nf_high_db"] == pytest.approx([10 * math.log10(2)] * 3, abs=1e-6)


def test_sweep_with_other_frequencies_fails(tmp_path):
    shutil.copytree(CASES / "curves", tmp_path / "curves")
    noise = tmp_path / "curves/ac/noise_high.txt"
    noise.write_text(noise.read_text().replace("2.5000000000e+09", "2.6000000000e+09"))
    with pytest.raises(MeasureError, match="frequencies differ"):
        curves.sweep(tmp_path / "curves/sp_high", tmp_path / "curves/sp_low", tmp_path / "curves/ac")


def test_sweep_with_missing_run_fails(tmp_path):
    shutil.copytree(CASES / "curves", tmp_path / "curves")
    (tmp_path / "curves/ac/gain_low.txt").unlink()
    with pytest.raises(MeasureError, match="no such result file"):
        curves.sweep(tmp_path / "curves/sp_high", tmp_path / "curves/sp_low", tmp_path / "curves/ac")


def test_sweep_with_garbled_run_fails():
    base = CASES / "curves"
    with pytest.raises(MeasureError):
        curves.sweep(base / "sp_high", base / "sp_low", CASES / "garbled_ac")


def test_table_with_a_value_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="not finite"):
        curves.format_table({"time_ns": [1.0, 2.0], "gain_db": [20.0, float("nan")]})
