# Touchstone writer tests

import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from lichen import touchstone
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "touchstone"
ROOT = Path(__file__).parent.parent

# the hand-written three-port at 1, 2.45 and 5 GHz, rows the receiving port
MACRO_S = np.array([
    [[0.1, 0.01, 0.02], [2, 0.2, 0.03], [0.5, 0.25j, 0.3]],
    [[0.1, 0.01, 0.02], [-2, 0.2, 0.03], [0.5, 0.25j, 0.3]],
    [[0.1, 0.01, 0.02], [2j, 0.2, 0.03], [0.5, 0.25j, 0.3]],
])
AMPLIFIER_S = np.array([[[0.1, 0.25], [0.5, -0.1j]]] * 3)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # configurations include each other by paths from the project's root
    monkeypatch.chdir(ROOT)


def signoff_tree(tmp_path, corners=("tt",)):
    """A signoff output folder holding the case runs at each corner and range."""
    root = tmp_path / "runs"
    for corner in corners:
        for lowgain in (0, 1):
            for form in ("macro", "amplifier"):
                run = root / "spec" / f"touchstone_{form}" / f"{corner}_lowgain_{lowgain}.0"
                shutil.copytree(CASES / form, run)
    return root


def write_cases(tmp_path, view="pex"):
    out = tmp_path / "touchstone"
    touchstone.write(signoff_tree(tmp_path), out, view, ROOT / "benches" / "touchstone.toml", ["tt"],
                     "make touchstone")
    return out


# Reading

def test_three_port_keeps_port_order_and_frequency_order():
    frequency, s = touchstone.read_sparameters(CASES / "macro" / "sparameters.txt", 3)
    np.testing.assert_allclose(frequency, [1e9, 2.45e9, 5e9])
    np.testing.assert_allclose(s, MACRO_S)


def test_gain_at_tone_is_twenty_log():
    frequency, s = touchstone.read_sparameters(CASES / "macro" / "sparameters.txt", 3)
    assert touchstone.db(touchstone.at_frequency(frequency, s[:, 1, 0])) == pytest.approx(6.0206, abs=1e-4)
    assert touchstone.db(touchstone.at_frequency(frequency, s[:, 2, 0])) == pytest.approx(-6.0206, abs=1e-4)


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(MeasureError):
        touchstone.read_sparameters(tmp_path / "sparameters.txt", 3)


def test_garbled_vectors_fail():
    with pytest.raises(MeasureError):
        touchstone.read_sparameters(CASES / "garbled" / "sparameters.txt", 3)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        touchstone.read_sparameters(CASES / "falling" / "sparameters.txt", 3)


def test_two_port_vectors_are_not_a_three_port():
    with pytest.raises(MeasureError):
        touchstone.read_sparameters(CASES / "amplifier" / "sparameters.txt", 3)


def test_no_point_at_tone_fails():
    with pytest.raises(MeasureError):
        touchstone.at_frequency(np.array([1e9, 2.4e9, 5e9]), np.ones(3))


# Writing

def test_written_files_read_back_through_scikit_rf(tmp_path):
    out = write_cases(tmp_path)
    names = sorted(path.name for path in out.iterdir())
    print("written:", names)
    assert names == [
        "lichen_rx_amplifier_extracted_tt_high.s2p", "lichen_rx_amplifier_extracted_tt_low.s2p",
        "lichen_rx_macro_extracted_tt_high.s3p", "lichen_rx_macro_extracted_tt_low.s3p",
    ]

    macro = skrf.Network(str(out / "lichen_rx_macro_extracted_tt_high.s3p"))
    np.testing.assert_allclose(macro.f, [1e9, 2.45e9, 5e9])
    np.testing.assert_allclose(macro.s, MACRO_S, atol=1e-9)
    np.testing.assert_allclose(macro.z0, 50)

    amplifier = skrf.Network(str(out / "lichen_rx_amplifier_extracted_tt_low.s2p"))
    np.testing.assert_allclose(amplifier.s, AMPLIFIER_S, atol=1e-9)


def test_header_says_what_the_file_holds(tmp_path):
    out = write_cases(tmp_path)
    macro = (out / "lichen_rx_macro_extracted_tt_low.s3p").read_text().splitlines()
    header = [line for line in macro if line.startswith("!")]
    text = "\n".join(header)
    print(text)
    assert macro[0].startswith("!")
    assert "cell lichen_rx" in header[0]
    assert "View: extracted layout of the lichen_rx macro, which places lna_core and lna_buffer" in text
    assert "Corner: tt, 1.8 V, 27 C" in text
    assert "Range: low gain (lowgain 1)" in text
    assert "Ports: 1 rfin, 2 deg, 3 out, each against vss with a 50 ohm reference" in text
    assert "Rseries, 2.87 ohm" in text
    assert "0.85 ohm loss of Ls" in text
    assert "Made by: make touchstone" in text

    amplifier = (out / "lichen_rx_amplifier_extracted_tt_high.s2p").read_text()
    assert "Ports: 1 port, 2 out" in amplifier
    assert "Lg 4.8 nH and Ls 0.55 nH" in amplifier
    assert "Range: high gain (lowgain 0)" in amplifier


def test_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run at ss"):
        touchstone.write(signoff_tree(tmp_path), tmp_path / "out", "pex",
                         ROOT / "benches" / "touchstone.toml", ["tt", "ss"], "make touchstone")


def test_garbled_run_fails(tmp_path):
    root = signoff_tree(tmp_path)
    shutil.copy(CASES / "garbled" / "sparameters.txt",
                root / "spec" / "touchstone_macro" / "tt_lowgain_1.0" / "sparameters.txt")
    with pytest.raises(MeasureError):
        touchstone.write(root, tmp_path / "out", "pex", ROOT / "benches" / "touchstone.toml", ["tt"],
                         "make touchstone")


# View

def test_view_names_the_listed_layouts(tmp_path):
    assert touchstone.view_text("sch", ROOT / "benches" / "touchstone.toml").startswith("schematic")

    macro_config = tmp_path / "macro.toml"
    macro_config.write_text('[[cell]]\nname = "lichen_rx"\nlayout = "build/layout/lichen_rx.gds"\n')
    included = tmp_path / "touchstone.toml"
    included.write_text(f'include = "{macro_config}"\n')
    assert touchstone.view_text("pex", included) == (
        "extracted layout of the lichen_rx macro, which places lna_core and lna_buffer, capacitance only")

    leaves_config = tmp_path / "leaves.toml"
    leaves_config.write_text('[[cell]]\nname = "lna_core"\nlayout = "a.gds"\n[[cell]]\nname = "lna_buffer"\nlayout = "b.gds"\n')
    assert touchstone.view_text("pex", leaves_config).startswith("extracted layout of lna_core and lna_buffer")

    schematic_only = tmp_path / "schematic.toml"
    schematic_only.write_text('[[cell]]\nname = "lichen_rx"\n')
    with pytest.raises(MeasureError):
        touchstone.view_text("pex", schematic_only)


def test_post_prints_figures_at_tone(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(CASES / "macro", run)
    assert touchstone.main(["post", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "s11_db = -20" in printed
    assert "s21_db = 6.0206" in printed
    assert "s31_db = -6.0206" in printed
