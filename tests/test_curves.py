# Datasheet curve tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lichen import curves, measure
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).parent.parent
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

    # input noise of 4kTR at 290 K is a noise factor of 2, and twice that one of 3
    assert rows["nf_high_db"] == pytest.approx([10 * math.log10(2)] * 3, abs=1e-6)
    assert rows["nf_low_db"] == pytest.approx([10 * math.log10(3)] * 3, abs=1e-6)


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


# Wake-up

EDGE = 100e-9
MARKS_NS = (20.0, 100.0, 500.0, 2000.0)
LIMITS = {"gain": 0.5, "out": 3.0, "idd": 2.0}

# gain as a voltage ratio, out's DC level in mV and supply current in mA, window by window
HIGH = {"gain": (0.01, 2.0, 7.35, 7.0), "out": (-4.0, 400.0, 552.5, 549.0), "idd": (0.001, 5.0, 8.24, 7.9)}
HIGH_SETTLED = {"gain": 7.0, "out": 550.0, "idd": 8.0}
LOW = {"gain": (0.01, 1.95, 2.05, 2.0), "out": (-4.0, 551.0, 540.0, 550.0), "idd": (0.001, 8.5, 8.4, 8.4)}
LOW_SETTLED = {"gain": 2.0, "out": 550.0, "idd": 8.4}


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def gated_run(marks_ns, states, lead=12e-9, tail=2e-9, ramp=0.408e-9, step=10e-12, stop=None):
    """A run of tone windows centred marks_ns after EDGE, each window holding its own state.

    The gate and the tone are as the bench makes them, and between windows the run
    is coarse, as the solver leaves it.
    """
    centres = [EDGE + mark * 1e-9 for mark in marks_ns]
    stop = stop or centres[-1] + 5e-9
    spans = [(centre - lead, centre + tail + ramp) for centre in centres]
    pieces, start = [], 0.0
    for begin, end in spans:
        pieces += [np.arange(start, begin, 2e-9), np.arange(begin, end, step)]
        start = end
    pieces.append(np.arange(start, stop, 2e-9))
    time = np.unique(np.concatenate(pieces + [np.array([begin + ramp for begin, _ in spans])]))

    gate = np.zeros_like(time)
    gain = np.full_like(time, states["gain"][0])
    dc = np.full_like(time, states["out"][0] * 1e-3)
    supply = np.full_like(time, states["idd"][0] * 1e-3)
    for index, (begin, end) in enumerate(spans):
        centre = centres[index]
        gate += np.interp(time, [begin, begin + ramp, centre + tail, end], [0, 1, 1, 0], left=0, right=0)
        inside = time >= begin
        gain[inside] = states["gain"][index]
        dc[inside] = states["out"][index] * 1e-3
        supply[inside] = states["idd"][index] * 1e-3
    port = 3e-3 * np.sin(2 * np.pi * FREQUENCY * time) * gate
    return {"time": time, "v(out)": dc + gain * port, "v(port)": port, "i(vdd)": -supply,
            "v(tone_gate)": gate}


def write_wakeup_run(folder, states, settled, marks_ns=MARKS_NS, **options):
    folder.mkdir(parents=True, exist_ok=True)
    write_columns(folder / "wakeup.txt", gated_run(marks_ns, states, **options))
    steady = {name: (value,) for name, value in settled.items()}
    write_columns(folder / "settled.txt", gated_run(marks_ns[:1], steady, **options))
    return folder


@pytest.fixture
def wakeup_runs(tmp_path):
    return (write_wakeup_run(tmp_path / "high", HIGH, HIGH_SETTLED),
            write_wakeup_run(tmp_path / "low", LOW, LOW_SETTLED))


def test_wakeup_table_of_known_runs(wakeup_runs):
    columns, settled, settling = curves.wakeup(*wakeup_runs, LIMITS)
    print(curves.format_wakeup(columns, settled, settling, LIMITS))
    assert columns["time_ns"] == pytest.approx(MARKS_NS, abs=1e-3)

    # a gain of 7.35 is 17.33 dB, and the dead stage's 0.01 is -40 dB
    assert columns["gain_high_db"] == pytest.approx([20 * math.log10(g) for g in HIGH["gain"]], abs=0.01)
    assert columns["gain_low_db"] == pytest.approx([20 * math.log10(g) for g in LOW["gain"]], abs=0.01)
    assert columns["out_high_mv"] == pytest.approx(HIGH["out"], abs=0.01)
    assert columns["out_low_mv"] == pytest.approx(LOW["out"], abs=0.01)
    assert columns["idd_high_ma"] == pytest.approx(HIGH["idd"], rel=1e-6)
    assert columns["idd_low_ma"] == pytest.approx(LOW["idd"], rel=1e-6)
    assert settled["gain_high_db"] == pytest.approx(20 * math.log10(7.0), abs=0.01)
    assert settled["idd_low_ma"] == pytest.approx(8.4, rel=1e-6)


def test_wakeup_settling_of_known_runs(wakeup_runs):
    settling = curves.wakeup(*wakeup_runs, LIMITS)[2]

    # high range: +0.42 dB and +2.5 mV are within limits at 500 ns, 8.24 mA is 3 % over 8 mA
    assert settling["gain_high_db"] == pytest.approx(500.0)
    assert settling["out_high_mv"] == pytest.approx(500.0)
    assert settling["idd_high_ma"] == pytest.approx(2000.0)

    # low range: out is within 1 mV at 100 ns but 10 mV low at 500 ns, so it settles only at 2 us
    assert settling["gain_low_db"] == pytest.approx(100.0)
    assert settling["out_low_mv"] == pytest.approx(2000.0)
    assert settling["idd_low_ma"] == pytest.approx(100.0)


def test_off_settled_keeps_its_sign_and_takes_current_in_percent():
    assert curves.off_settled("gain", 16.5, 17.0) == pytest.approx(-0.5)
    assert curves.off_settled("out", 552.0, 550.0) == pytest.approx(2.0)
    assert curves.off_settled("idd", 8.1, 8.0) == pytest.approx(1.25)
    assert curves.off_settled("idd", 7.9, 8.0) == pytest.approx(-1.25)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("excursions", [(5.0, 4.0), (4.0, 5.0)])
def test_settling_is_after_the_latest_excursion_in_either_order(sign, excursions):
    # out leaves its 3 mV band at 100 ns and again at 500 ns, by unequal amounts either way round
    times = [20.0, 100.0, 200.0, 500.0, 1000.0]
    values = [550.0, 550.0 + sign * excursions[0], 550.5, 550.0 - sign * excursions[1], 549.0]
    assert curves.settling_time(times, values, 550.0, 3.0, "out") == pytest.approx(1000.0)


def test_settling_within_limits_throughout_is_the_first_window():
    assert curves.settling_time([20.0, 50.0], [8.05, 7.95], 8.0, 2.0, "idd") == pytest.approx(20.0)


def test_settling_on_the_edge_of_the_limit():
    # 2 % of 8 mA is 0.16 mA: 8.15 mA is within, 8.17 mA is not
    assert curves.settling_time([20.0, 50.0], [8.15, 8.0], 8.0, 2.0, "idd") == pytest.approx(20.0)
    assert curves.settling_time([20.0, 50.0], [8.17, 8.0], 8.0, 2.0, "idd") == pytest.approx(50.0)


def test_unsettled_at_the_last_window_fails():
    with pytest.raises(MeasureError, match="does not settle"):
        curves.settling_time([20.0, 50.0], [17.0, 16.0], 17.0, 0.5, "gain")


def test_windows_out_of_order_fail():
    with pytest.raises(MeasureError, match="time order"):
        curves.settling_time([50.0, 20.0], [17.0, 17.0], 17.0, 0.5, "gain")


def test_settling_limits_are_those_of_the_wakeup_rows():
    assert curves.settling_limits(PROJECT / "signoff/lichen_rx.toml") == {"gain": 0.5, "out": 3.0, "idd": 2.0}


def test_settling_limits_without_a_wakeup_row_fail():
    with pytest.raises(MeasureError, match="wakeup_out"):
        curves.settling_limits(CASES / "wakeup_limits_incomplete.toml")


def test_wakeup_with_a_short_lead_fails(tmp_path):
    # a tone that starts 5 ns before its window has not settled out's DC level
    high = write_wakeup_run(tmp_path / "high", HIGH, HIGH_SETTLED, lead=7e-9)
    low = write_wakeup_run(tmp_path / "low", LOW, LOW_SETTLED)
    with pytest.raises(MeasureError, match="before its window"):
        curves.wakeup(high, low, LIMITS)


def test_wakeup_with_a_coarse_step_fails(tmp_path):
    high = write_wakeup_run(tmp_path / "high", HIGH, HIGH_SETTLED, step=100e-12)
    low = write_wakeup_run(tmp_path / "low", LOW, LOW_SETTLED)
    with pytest.raises(MeasureError, match="does not resolve"):
        curves.wakeup(high, low, LIMITS)


def test_wakeup_ranges_with_other_windows_fail(tmp_path):
    high = write_wakeup_run(tmp_path / "high", HIGH, HIGH_SETTLED)
    low = write_wakeup_run(tmp_path / "low", LOW, LOW_SETTLED, marks_ns=(20.0, 100.0, 600.0, 2000.0))
    with pytest.raises(MeasureError, match="different tone windows"):
        curves.wakeup(high, low, LIMITS)


def test_wakeup_without_a_settled_run_fails(wakeup_runs):
    (wakeup_runs[1] / "settled.txt").unlink()
    with pytest.raises(MeasureError, match="no such result file"):
        curves.wakeup(*wakeup_runs, LIMITS)


def test_wakeup_without_the_tone_gate_fails(wakeup_runs):
    shutil.copy(CASES / "wakeup_no_gate.txt", wakeup_runs[0] / "wakeup.txt")
    with pytest.raises(MeasureError, match="v\\(tone_gate\\)"):
        curves.wakeup(*wakeup_runs, LIMITS)


def test_wakeup_garbled_run_fails(wakeup_runs):
    shutil.copy(CASES / "garbled.txt", wakeup_runs[1] / "wakeup.txt")
    with pytest.raises(MeasureError, match="unparsed"):
        curves.wakeup(*wakeup_runs, LIMITS)


def test_wakeup_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert curves.main(["wakeup", str(tmp_path / "high"), str(tmp_path / "low")]) == 1
    assert "no such result file" in capsys.readouterr().err


# Compression

def write_level(folder, name, gain_db, step=10e-12, stop=8e-9):
    time = np.arange(0.0, stop + step / 2, step)
    port = 0.01 * np.sin(2 * np.pi * 2.45e9 * time)
    out = 0.4 + 10 ** (gain_db / 20) * port
    lines = ["time v(out) v(port)"] + [f"{t:.6e} {o:.9e} {p:.9e}" for t, o, p in zip(time, out, port)]
    (folder / f"level_{name}.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def level_run(tmp_path):
    # 10, 10, 9.5 and 8 dB at -30, -20, -10 and 0 dBm put P1dB at -10 + 0.5 * 10 / 1.5 dBm
    for name, gain in (("m0", 8.0), ("m10", 9.5), ("m20", 10.0), ("m30", 10.0)):
        write_level(tmp_path, name, gain)
    return tmp_path


def test_compression_of_known_sweep(level_run):
    rows = curves.compression(level_run)
    assert list(rows["input_dbm"]) == [-30.0, -20.0, -10.0, 0.0]
    assert rows["gain_db"] == pytest.approx([10.0, 10.0, 9.5, 8.0], abs=1e-3)
    assert measure.p1db_dbm(rows["input_dbm"], rows["gain_db"]) == pytest.approx(-10 + 5 / 1.5, abs=0.01)


def test_compression_with_a_garbled_level_name_fails(level_run):
    write_level(level_run, "mten", 10.0)
    with pytest.raises(MeasureError):
        curves.compression(level_run)


def test_compression_of_one_level_fails(tmp_path):
    write_level(tmp_path, "m30", 10.0)
    with pytest.raises(MeasureError):
        curves.compression(tmp_path)
