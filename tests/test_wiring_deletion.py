# Wiring deletion tests

from pathlib import Path

import pytest

from lichen import wiring_deletion
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def cells(name="wiring_cells.spice"):
    return (CASES / name).read_text()


def test_gate_keeps_its_coupling_to_rfin():
    text, farads = wiring_deletion.delete_net(cells(), "gate", ("rfin",))
    assert farads == pytest.approx(130e-15)
    assert "Cw0 gate rfin" in text
    assert "Cw1 gate vss" not in text and "Cw2 deg gate" not in text


def test_load_takes_the_buffer_part_but_no_estimate():
    text, farads = wiring_deletion.delete_net(cells(), "load")
    assert farads == pytest.approx(120e-15)
    assert "CWTLOAD load vss 20f" in text
    assert "Cw1 out vss" in text


def test_unmatched_net_fails():
    with pytest.raises(MeasureError, match="no wiring capacitor on vcas"):
        wiring_deletion.delete_net(cells(), "vcas")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="unparsed capacitor value"):
        wiring_deletion.delete_net(cells("wiring_cells_garbled.spice"), "deg")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wiring_deletion.deletion_table(tmp_path, tmp_path / ".spiceinit", tmp_path, tmp_path / "out")


def test_flat_macro_is_where_the_wiring_is():
    text, farads = wiring_deletion.delete_net(cells("wiring_macro.spice"), "gate", ("rfin",))
    assert farads == pytest.approx(140e-15)
    assert "Cw0 xcore_gate rfin" in text and "Cw1 gate vss 1e-13" in text
    text, farads = wiring_deletion.delete_net(cells("wiring_macro.spice"), "load")
    assert farads == pytest.approx(45e-15)
    assert "Cw0 fgate load 4e-14" in text
