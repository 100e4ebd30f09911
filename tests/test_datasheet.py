# Datasheet tests

import math
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from lichen import datasheet
from lichen.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).parent.parent

GAIN = {"name": "gain", "min": 11.0}
NF = {"name": "nf", "max": 4.5}
STEP = {"name": "step", "min": 8.0, "max": 14.0}
S11 = {"name": "s11", "max": -7.0}
CURRENT = {"name": "current", "max": 9.5}


# Stand-in for lichen.model

class FitError(Exception):
    pass


def stand_in_model(calls):
    """A lichen.model with the fixed signatures, reading the stand-in records of tests/cases/model."""
    module = types.ModuleType("lichen.model")
    module.FitError = FitError

    def read_fit(corner, runs="runs"):
        path = Path(runs) / f"model_{corner}.txt"
        if corner not in datasheet.MODEL_CORNERS or not path.is_file():
            raise FitError(f"{path}: no model record")
        fit = {}
        for line in path.read_text().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise FitError(f"{path}: unparsed line {line!r}")
            name, value = name.strip(), value.strip()
            if name in ("corner", "view"):
                fit[name] = value
            else:
                try:
                    fit[name] = float(value)
                except ValueError:
                    raise FitError(f"{path}: {name} is not a number") from None
        return fit

    def gate_noise_chi(fit, delta_over_gamma=2.0):
        calls.append(("chi", delta_over_gamma))
        return fit["gm_s"] / fit["gdo_s"] * math.sqrt(delta_over_gamma / 5)

    def noise_figure_db(fit, chi=0.0, correlation=0.0, q=None):
        calls.append(("nf", chi, correlation))
        q = fit["q"] if q is None else q
        excess = 10 ** (fit["nf_model_db"] / 10) - 1
        return 10 * math.log10(1 + excess * (1 - 2 * correlation * chi + chi ** 2 * (q ** 2 + 1)))

    module.read_fit = read_fit
    module.gate_noise_chi = gate_noise_chi
    module.noise_figure_db = noise_figure_db
    return module


@pytest.fixture
def model_calls(monkeypatch):
    calls = []
    monkeypatch.setitem(sys.modules, "lichen.model", stand_in_model(calls))
    return calls


@pytest.fixture
def project(tmp_path):
    """The project's records and configuration, with the stand-in model records."""
    for folder in ("runs", "signoff", "doc"):
        (tmp_path / folder).mkdir()
    for name in datasheet.SPEC_FILES:
        shutil.copy(PROJECT / name, tmp_path / name)
    for name in (datasheet.SCHEMATIC_RECORD, datasheet.EXTRACTED_RECORD, datasheet.MISMATCH_RECORD,
                 datasheet.RANGE_RECORD, datasheet.COMPRESSION_RECORD) + datasheet.LAYOUT_PLOTS:
        shutil.copy(PROJECT / name, tmp_path / name)
    for corner in datasheet.CURVE_CORNERS:
        name = datasheet.CURVE_RECORD.format(corner=corner)
        shutil.copy(PROJECT / name, tmp_path / name)
    for corner in datasheet.WAKE_CORNERS:
        name = datasheet.WAKE_RECORD.format(corner=corner)
        shutil.copy(PROJECT / name, tmp_path / name)
    for corner in datasheet.NOISE_SPLIT_CORNERS:
        name = datasheet.NOISE_SPLIT_RECORD.format(corner=corner)
        shutil.copy(PROJECT / name, tmp_path / name)
    for path in (CASES / "model").glob("model_*.txt"):
        shutil.copy(path, tmp_path / "runs" / path.name)
    return tmp_path


# Worst and typical

def test_known_record_reads_command_and_values():
    record = datasheet.read_signoff_record(CASES / "signoff_known.md")
    assert record.command == "make record VIEW=sch"
    assert len(record.values) == 31
    assert record.of("s11")[3].where == "ss lowgain=1"


@pytest.mark.parametrize("row", ["gain_up", "gain_down"])
def test_worst_gain_is_the_least_in_either_order(row):
    values = datasheet.read_signoff_record(CASES / "signoff_known.md").of(row)
    bad = datasheet.worst(values, {**GAIN, "name": row})
    assert (bad.value, bad.where) == (17.0, "ss")
    assert datasheet.typical(values, GAIN) == (19.0, "tt")


@pytest.mark.parametrize("row", ["nf_up", "nf_down"])
def test_worst_noise_figure_is_the_greatest_in_either_order(row):
    values = datasheet.read_signoff_record(CASES / "signoff_known.md").of(row)
    bad = datasheet.worst(values, {**NF, "name": row})
    assert (bad.value, bad.where) == (3.0, "ss")


def test_worst_of_a_band_is_nearest_either_limit():
    record = datasheet.read_signoff_record(CASES / "signoff_known.md")
    low = datasheet.worst(record.of("step_low"), STEP)
    high = datasheet.worst(record.of("step_high"), STEP)
    assert (low.value, low.where) == (9.0, "ff")
    assert (high.value, high.where) == (13.5, "ss")


def test_typical_of_both_ranges_is_the_worse_at_tt():
    values = datasheet.read_signoff_record(CASES / "signoff_known.md").of("s11")
    assert datasheet.typical(values, S11) == (-12.0, "tt")
    bad = datasheet.worst(values, S11)
    assert (bad.value, bad.where) == (-11.0, "ss lowgain=1")


def test_mismatch_row_typical_is_the_mean_and_worst_a_sample():
    values = datasheet.read_signoff_record(CASES / "signoff_known.md").of("current_mismatch")
    assert datasheet.typical(values, CURRENT) == (pytest.approx(9.0), "mean of 3 samples")
    bad = datasheet.worst(values, CURRENT)
    assert (bad.value, bad.where) == (10.0, "tt sample 2")


def test_mismatch_typical_takes_each_sample_worst_range():
    values = datasheet.read_signoff_record(CASES / "signoff_known.md").of("ranges_mismatch")
    assert datasheet.typical(values, CURRENT) == (pytest.approx(8.7), "mean of 2 samples")
    bad = datasheet.worst(values, CURRENT)
    assert (bad.value, bad.where) == (9.0, "tt sample 2")


def test_supply_current_keeps_the_range_order():
    record = datasheet.read_signoff_record(CASES / "signoff_known.md")
    assert datasheet.supply_by_range(record) == [8.0, 8.5]


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_move_after_an_edge_either_way(sign):
    # level 550 mV before 25 ns, a swing of 40 mV within 20 ns, a larger one 30 ns on
    time = np.arange(0.5, 60, 1.0)
    dc = np.full_like(time, 550.0)
    dc[(time > 26) & (time < 28)] += sign * 40
    dc[time > 50] += sign * 100
    table = {"time_ns": time, "out_dc_mv": dc}
    assert datasheet.largest_move(table, 25.0) == pytest.approx(40.0)


def test_limit_text():
    assert datasheet.limit_text({"min": 8, "max": 14, "unit": "dB"}) == "8 to 14 dB"
    assert datasheet.limit_text({"max": 3.0, "unit": "dB", "stretch": True}) == "at most 3 dB, stretch"
    assert datasheet.limit_text({"min": 1}) == "at least 1"


# Records that are missing or garbled

def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such record"):
        datasheet.read_signoff_record(tmp_path / "signoff_extracted.md")


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_signoff_record(CASES / "signoff_garbled.md")


def test_missing_row_fails():
    record = datasheet.read_signoff_record(CASES / "signoff_known.md")
    with pytest.raises(DatasheetError, match="no values of row gain"):
        record.of("gain")


def test_record_without_values_block_fails(tmp_path):
    path = tmp_path / "record.md"
    path.write_text((CASES / "signoff_known.md").read_text().replace("## Every value", "## Values"))
    with pytest.raises(DatasheetError, match="Every value"):
        datasheet.read_signoff_record(path)


def test_escaped_fence_fails(tmp_path):
    path = tmp_path / "record.md"
    path.write_text((CASES / "signoff_known.md").read_text().replace("```", "\\`\\`\\`"))
    with pytest.raises(DatasheetError, match="block"):
        datasheet.read_signoff_record(path)


def test_curve_record_without_a_column_fails(project, model_calls):
    path = project / datasheet.CURVE_RECORD.format(corner="ss")
    path.write_text(path.read_text().replace("nf_high_db", "nf_db"))
    with pytest.raises(DatasheetError, match="no column nf_high_db"):
        datasheet.gather(project)


def test_curve_record_with_a_short_row_fails(project, model_calls):
    path = project / datasheet.CURVE_RECORD.format(corner="tt")
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="values under"):
        datasheet.gather(project)


# Model records

def test_missing_model_record_fails(project, model_calls):
    (project / "runs/model_ff_hot.txt").unlink()
    with pytest.raises(DatasheetError, match="model_ff_hot.txt"):
        datasheet.gather(project)


def test_garbled_model_record_fails(project, model_calls):
    path = project / "runs/model_ss.txt"
    path.write_text(path.read_text().replace("nf_spice_db = 3.24", "nf_spice_db = 3.2.4"))
    with pytest.raises(DatasheetError, match="model_ss.txt"):
        datasheet.gather(project)


def test_model_record_without_its_coil_fails(project, model_calls):
    path = project / "runs/model_tt.txt"
    path.write_text(path.read_text().replace("lg_h = 4.7e-09\n", ""))
    with pytest.raises(DatasheetError, match="no lg_h"):
        datasheet.gather(project)


def test_without_the_model_module_fails(project, monkeypatch):
    monkeypatch.setitem(sys.modules, "lichen.model", None)
    with pytest.raises(DatasheetError, match="lichen.model"):
        datasheet.gather(project)


def test_gate_noise_uses_stated_delta_and_correlation(project, model_calls):
    model = datasheet.gather(project)["model"]
    assert ("chi", 2.0) in model_calls
    tt = model["tt"]

    # gm/gdo = 2/3 and sqrt(2/5) give chi 0.4216, bracket 1 - 1.1 chi + 5 chi^2 = 1.4251
    assert tt["chi"] == pytest.approx(2 / 3 * math.sqrt(0.4), rel=1e-9)
    assert tt["nf_no_gate_db"] == pytest.approx(2.20, abs=1e-9)
    expected = 10 * math.log10(1 + (10 ** 0.22 - 1) * 1.4251)
    assert tt["nf_gate_db"] == pytest.approx(expected, abs=1e-3)


def test_model_row_worst_is_the_largest_error_either_way(project, model_calls):
    model = datasheet.gather(project)["model"]
    cells = datasheet.model_row_cells({"name": "model_nf", "max": 0.5}, model)
    assert cells[0] == "-0.14 (model)"
    assert cells[1] == "-0.16 (ff_hot, model)"


# The whole datasheet

def test_datasheet_from_the_records(project, model_calls):
    datasheet.build(project)
    text = (project / "doc/datasheet.md").read_text()
    print(text[:400])
    assert "generated by `make datasheet` from `python -m lichen.datasheet`" in text
    rows = datasheet.read_spec_rows(project)
    for row in rows:
        assert f"| {row['name']} |" in text
    assert "| nf_typical |" in text and "| p1db |" in text
    assert "Lg (4.7 nH)" in text and "Ls (0.6 nH)" in text and "2.50 ohm" in text
    for name in ("s11", "gain", "nf", "range_change", "nf_corners", "wakeup"):
        image = project / f"doc/datasheet_{name}.png"
        assert f"(datasheet_{name}.png)" in text
        assert image.stat().st_size < 100_000
        assert image.read_bytes()[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")
    assert "(lna_core_layout.png)" in text and "(lna_buffer_layout.png)" in text
    budget = section(text, "Noise figure").split("### Noise budget", 1)[1]
    assert "| buffer, the three above |" in budget and "| M1 |" in budget
    assert "| Input 1 dB compression point (dBm) |" in section(text, "Low-gain range")


# Standby and wake-up

def standby_rows(rows):
    return {row["name"] for row in rows if datasheet.standby_row(row)}


@pytest.fixture
def standby_project(project):
    """The project with known standby and package rows in both sign-off records and known wake-up records."""
    added = (CASES / "values_standby_package.csv").read_text().splitlines()[1:]
    names = {line.split(",", 1)[0] for line in added}
    for name, netlist in ((datasheet.SCHEMATIC_RECORD, "schematic"), (datasheet.EXTRACTED_RECORD, "extracted")):
        path = project / name
        lines = [line for line in path.read_text().splitlines() if line.split(",", 1)[0] not in names]
        end = max(index for index, line in enumerate(lines) if line.strip() == "```")
        lines[end:end] = [line.replace("NETLIST", netlist) for line in added]
        path.write_text("\n".join(lines) + "\n")
    for corner in datasheet.WAKE_CORNERS:
        shutil.copy(CASES / f"wakeup_known_{corner}.txt", project / datasheet.WAKE_RECORD.format(corner=corner))
    return project


def section(text, title):
    return text.split(f"\n## {title}\n", 1)[1].split("\n## ", 1)[0]


def test_standby_rows_are_those_of_the_standby_benches():
    names = standby_rows(datasheet.read_spec_rows(PROJECT))
    assert {"standby_current_tt", "standby_current", "standby_iref_on", "sleep_current_tt", "wakeup_gain",
            "wakeup_out", "wakeup_current", "wakeup_iref", "standby_move_gain", "range_after_wakeup_out"} <= names
    assert not names & {"gain", "supply_current", "startup", "package_current", "range_settling_out"}


@pytest.mark.parametrize("where, at_tt", [("tt", True), ("tt lowgain=1", True), ("tt iref_on=0 lowgain=1", True),
                                          ("tt sample 3", False), ("ss_cold iref_on=0 lowgain=0", False),
                                          ("ttx", False)])
def test_nominal_tt_takes_the_bench_parameters(where, at_tt):
    assert datasheet.nominal_tt(where) is at_tt


def test_known_wake_record_reads_windows_and_settling():
    record = datasheet.read_wake_record(CASES / "wakeup_known_tt.txt")
    assert record.header["corner"] == "tt" and record.header["view"] == "extracted"
    assert list(record.table["time_ns"]) == [20.0, 100.0, 500.0, 2000.0]
    assert record.table["out_high_mv"][2] == 552.0
    assert record.settled["gain_high_db"] == 17.5
    assert record.settling["idd_high_ma"] == 2000.0


@pytest.mark.parametrize("corner, high, low", [("tt", 2000.0, 500.0), ("ss_cold", 2000.0, 500.0)])
def test_wake_time_is_the_latest_settling_in_any_order(corner, high, low):
    # tt: the current is latest in the high range and the gain in the low range;
    # ss_cold: out's level is latest in the high range
    record = datasheet.read_wake_record(CASES / f"wakeup_known_{corner}.txt")
    assert record.wake_time("high") == high
    assert record.wake_time("low") == low


def test_datasheet_standby_section_of_known_records(standby_project, model_calls):
    datasheet.build(standby_project)
    text = (standby_project / "doc/datasheet.md").read_text()
    specification, standby = section(text, "Specification"), section(text, "Standby")
    print(standby)

    # each standby row once, in its own section
    for name in standby_rows(datasheet.read_spec_rows(standby_project)):
        assert f"| {name} |" in standby and f"| {name} |" not in specification
    assert "| gain |" in specification and "| package_current |" in specification
    assert "| standby_current | " in standby
    assert "| at most 20 uA | 0.0032 | 4.5 (ff_hot) | 0.0032 | 4.5 (ff_hot) |" in standby
    assert "| at most 0.5 dB | 0.004 | 0.03 (ss_cold iref_on=0 lowgain=1) |" in standby
    assert "| at most 0 mV | -988.3 | -850 (ff iref_on=1 lowgain=1) |" in standby

    # wake-up times from the known records
    assert "| tt | high | 500 | 500 | 2000 | 2 |" in standby
    assert "| tt | low | 500 | 100 | 20 | 0.5 |" in standby
    assert "| ss_cold | high | 100 | 2000 | 500 | 2 |" in standby
    assert "at 20, 100 and 500 ns and 2 us after the edge" in standby
    assert "within 0.5 dB, 3 mV or 2 %" in standby
    assert "`runs/wakeup_extracted_ss_cold.txt` (make wakeup-curves VIEW=pex in form" in standby

    image = standby_project / "doc/datasheet_wakeup.png"
    assert image.stat().st_size < 100_000
    assert image.read_bytes()[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")

    pins = section(text, "Pins")
    assert "| enable | vdd runs the amplifier, 0 is standby |" in pins
    assert "left on or off in standby" in pins


def test_extracted_record_without_a_standby_row_fails(standby_project, model_calls):
    path = standby_project / datasheet.EXTRACTED_RECORD
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("sleep_current_tt,")) + "\n")
    with pytest.raises(DatasheetError, match="signoff_extracted.md: no values of row sleep_current_tt"):
        datasheet.build(standby_project)
    assert not (standby_project / "doc/datasheet.md").exists()


def test_missing_wake_record_fails(standby_project, model_calls):
    (standby_project / datasheet.WAKE_RECORD.format(corner="ss_cold")).unlink()
    with pytest.raises(DatasheetError, match="wakeup_extracted_ss_cold.txt: no such record"):
        datasheet.build(standby_project)


def test_garbled_wake_record_fails():
    with pytest.raises(DatasheetError, match="gain_low_db of the settling_ns row is not a number"):
        datasheet.read_wake_record(CASES / "wakeup_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("settled 17.500", "# settled 17.500"), "no settled row"),
    (lambda text: text.replace("settling_ns 500.0 500.0 2000.0", "settling_ns 500.0 400.0 2000.0"),
     "out_high_mv, 400 ns, is not a window"),
    (lambda text: text.replace("100.000 10.000", "700.000 10.000"), "time order"),
    (lambda text: text.replace(" idd_low_ma", " idd_low_ua"), "columns"),
    (lambda text: text.replace("2000.000 17.400 550.500 7.9000", "2000.000 17.400 550.500"), "values under"),
])
def test_incomplete_wake_record_fails(tmp_path, change, message):
    path = tmp_path / "wakeup_extracted_tt.txt"
    path.write_text(change((CASES / "wakeup_known_tt.txt").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_wake_record(path)


def test_wake_record_of_the_wrong_corner_fails(standby_project, model_calls):
    shutil.copy(CASES / "wakeup_known_tt.txt", standby_project / datasheet.WAKE_RECORD.format(corner="ss_cold"))
    with pytest.raises(DatasheetError, match="expected view extracted and corner ss_cold"):
        datasheet.build(standby_project)


def test_datasheet_from_missing_record_fails_and_writes_nothing(project, model_calls):
    (project / datasheet.RANGE_RECORD).unlink()
    with pytest.raises(DatasheetError, match="range_change_extracted_tt.txt"):
        datasheet.build(project)
    assert not (project / "doc/datasheet.md").exists()


def test_command_line_fails_on_missing_record(project, model_calls, capsys):
    (project / datasheet.MISMATCH_RECORD).unlink()
    assert datasheet.main([str(project)]) == 1
    assert "mismatch_60.md" in capsys.readouterr().err


def test_mismatch_record_gives_its_view_and_figures():
    command, view, counts, figures = datasheet.read_mismatch_record(CASES / "mismatch_known.md")
    assert command == "make mismatch VIEW=pex"
    assert view == "extracted leaves"
    assert counts["supply_current_mismatch"] == 4
    assert figures["Supply current, high range (mA)"]["mean_3sigma"] == pytest.approx(9.5)
    assert figures["Supply current, low range (mA)"]["sigma"] == pytest.approx(0.2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" on the extracted leaves", ""), "no view"),
    (lambda text: text.replace("4 samples of gain_mismatch", ""), "gain_mismatch"),
    (lambda text: text.replace("| 8.100 |", "| 8.1x |"), "low range"),
])
def test_incomplete_mismatch_record_fails(tmp_path, change, message):
    path = tmp_path / "mismatch_60.md"
    path.write_text(change((CASES / "mismatch_known.md").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_mismatch_record(path)


# Low-gain range

def test_mismatch_record_gives_the_noise_spread():
    command, view, counts, figures = datasheet.read_mismatch_record(CASES / "mismatch_known.md")
    assert counts["nf_db"] == 4
    assert figures["Noise figure at ss, high range (dB)"]["mean_3sigma"] == pytest.approx(4.3)


def test_mismatch_record_without_the_noise_spread_fails(tmp_path):
    text = (CASES / "mismatch_known.md").read_text()
    path = tmp_path / "mismatch_60.md"
    path.write_text(text.split("4 samples of nf_db")[0])
    with pytest.raises(DatasheetError, match="nf_db"):
        datasheet.read_mismatch_record(path)


def test_curve_value_at_the_tone():
    table = {"freq_ghz": np.array([2.40, 2.45, 2.50]), "nf_low_db": np.array([9.0, 8.0, 7.0])}
    assert datasheet.at_frequency(table, "nf_low_db") == pytest.approx(8.0)
    with pytest.raises(DatasheetError):
        datasheet.at_frequency(table, "nf_low_db", 2.46)


def test_compression_point_of_a_known_table():
    # 1 dB down half way from -10 to 0 dBm, where the gain falls from 9.5 to 8.5 dB
    table = {"input_dbm": np.array([-30.0, -10.0, 0.0]), "gain_db": np.array([10.0, 9.5, 8.5])}
    assert datasheet.compression_point(table) == pytest.approx(-5.0)
    flat = {"input_dbm": np.array([-30.0, 0.0]), "gain_db": np.array([10.0, 9.9])}
    with pytest.raises(DatasheetError):
        datasheet.compression_point(flat)


def test_compression_record_of_the_high_range_fails(project, model_calls):
    path = project / datasheet.COMPRESSION_RECORD
    path.write_text(path.read_text().replace("# range: low", "# range: high"))
    with pytest.raises(DatasheetError, match="low range"):
        datasheet.gather(project)


# Noise budget

def test_noise_split_record_gives_each_share():
    header, shares, total, nf = datasheet.read_noise_split(CASES / "noise_split_known.txt")
    assert header["corner"] == "tt" and header["view"] == "extracted"
    assert shares["M1"] == pytest.approx(0.3)
    assert shares["sink (M6)"] == pytest.approx(0.05)
    assert shares["follower (M5)"] == pytest.approx(0.1)
    assert total == pytest.approx(1.0)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sink (M6)  ", "sink  "), "no group sink"),
    (lambda text: text.replace("0.3000", "0.6000"), "add up"),
    (lambda text: text.replace("nf_db = 3.0103", "nf_db = 4.0103"), "not the noise figure"),
    (lambda text: text.replace("0.0800", "0.08x0"), "RL"),
    (lambda text: text.replace("nf_db = 3.0103\n", ""), "no total or no nf_db"),
])
def test_incomplete_noise_split_record_fails(tmp_path, change, message):
    path = tmp_path / "noise_split_pex_tt.txt"
    path.write_text(change((CASES / "noise_split_known.txt").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_noise_split(path)


def test_missing_noise_split_record_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_noise_split(tmp_path / "noise_split_pex_tt.txt")
