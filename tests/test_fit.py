# Model fit tests

import re
from pathlib import Path

import pytest

from lichen import fit, model

OMEGA = model.OMEGA0
ROOT = Path(__file__).resolve().parent.parent
NETWORK = {"cb_f": 9.85e-12, "lg_h": 5.2e-9, "lg_ohm": 8.0, "ls_h": 0.5e-9, "ls_ohm": 0.77,
           "rseries_ohm": 2.5}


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
    gm, cin, cascode = 0.075, 0.94e-12, 0.97 - 0.19j
    for cp in (0.05e-12, 0.22e-12, 0.4e-12):
        gain = cascode * model.transconductance(NETWORK, gm, cin, cp)
        assert fit.gate_parasitic(gain, NETWORK, gm, cin, cascode) == pytest.approx(cp, rel=1e-4, abs=0)


def test_gate_parasitic_uses_the_series_resistance():
    # a gain taken with 2.5 ohm, read as if there were none, gives another Cp
    gm, cin, cp, cascode = 0.075, 0.94e-12, 0.22e-12, 0.97 - 0.19j
    gain = cascode * model.transconductance(NETWORK, gm, cin, cp)
    plain = {**NETWORK, "rseries_ohm": 0.0}
    assert fit.gate_parasitic(gain, plain, gm, cin, cascode) != pytest.approx(cp, rel=0.05, abs=0)


def test_gate_parasitic_out_of_reach_fails():
    gm, cin = 0.075, 0.94e-12
    with pytest.raises(fit.FitFailed):
        fit.gate_parasitic(10.0, NETWORK, gm, cin, 1.0)


# Input network

def test_coil_figures_known_values():
    inductance, resistance = fit.coil_figures(complex(8.0, OMEGA * 5.2e-9))
    assert inductance == pytest.approx(5.2e-9, rel=1e-12)
    assert resistance == pytest.approx(8.0, rel=1e-12)


@pytest.mark.parametrize("impedance", [complex(8.0, -80.0), complex(-8.0, 80.0), complex(8.0, 0.0)])
def test_coil_figures_reject_what_is_no_coil(impedance):
    with pytest.raises(fit.FitFailed, match="not a lossy inductor"):
        fit.coil_figures(impedance)


def test_series_resistance_known_value():
    assert fit.series_resistance(complex(2.78278, -0.0)) == pytest.approx(2.78278, rel=1e-12)
    for impedance in (complex(-2.5, 0), complex(2.5, 0.1)):
        with pytest.raises(fit.FitFailed, match="not a resistance"):
            fit.series_resistance(impedance)


def network_files(folder, lg="3n", ls="1n", rseries="2.5"):
    coils = (ROOT / "benches/coils.spice").read_text()
    coils = re.sub(r"^\.param lg=.*$", f".param lg={lg} ls={ls}", coils, flags=re.M)
    (folder / "coils.spice").write_text(coils)
    (folder / "resistance.spice").write_text(f"* series resistance\n.param rseries={rseries}\n")
    return folder / "coils.spice", folder / "resistance.spice"


def test_input_network_reads_the_bench_files(tmp_path):
    # coils of Q 10 at 2.45 GHz, as the bench's coil model
    coils, resistance = network_files(tmp_path)
    found = fit.input_network(tmp_path, coils, resistance)
    assert found["lg_h"] == pytest.approx(3e-9, rel=1e-5)
    assert found["lg_ohm"] == pytest.approx(OMEGA * 3e-9 / 10, rel=1e-5)
    assert found["ls_h"] == pytest.approx(1e-9, rel=1e-5)
    assert found["ls_ohm"] == pytest.approx(OMEGA * 1e-9 / 10, rel=1e-5)
    assert found["rseries_ohm"] == pytest.approx(2.5, rel=1e-5)


def test_input_network_of_the_project_is_read(tmp_path):
    found = fit.input_network(tmp_path)
    assert found["lg_h"] > 0 and found["ls_h"] > 0 and found["rseries_ohm"] > 0


def test_input_network_without_its_file_fails(tmp_path):
    coils, _ = network_files(tmp_path)
    with pytest.raises(fit.FitFailed):
        fit.input_network(tmp_path, coils, tmp_path / "absent.spice")


def test_input_network_without_rseries_fails(tmp_path):
    coils, resistance = network_files(tmp_path)
    resistance.write_text("* series resistance\n.param other=2.5\n")
    with pytest.raises(fit.FitFailed):
        fit.input_network(tmp_path, coils, resistance)


# Decks against the design and the fixture

def instances(text, prefix):
    """Width, fingers and model of each instance whose name starts with prefix."""
    found = []
    for match in re.finditer(rf"^{prefix}\w* .*?(sky130_fd_pr__\w+)(.*)$", text, re.M | re.I):
        values = dict(re.findall(r"(\w+)=([\d.]+)", match.group(2)))
        found.append((match.group(1), values))
    return found


def test_replica_has_the_fingers_of_m1():
    drawn = instances((ROOT / "design/lna_stage.spice").read_text(), "XM1")
    replica = instances(fit.replica_deck("header.spice", 0.8, 0.005), "XM1")
    assert len(drawn) == 4
    assert sorted(str(item) for item in replica) == sorted(str(item) for item in drawn)


def test_rfeed_copy_is_the_drawn_resistor():
    drawn = instances((ROOT / "design/lna_bias.spice").read_text(), "XRFEED")
    copy = instances(fit.rfeed_deck("header.spice"), "XRFEED")
    assert copy == drawn and drawn[0][0] == "sky130_fd_pr__res_high_po_0p69"


def fixture_line(name):
    text = (ROOT / "benches/fixture.spice").read_text()
    return re.search(rf"^{name} .*$", text, re.M).group(0)


def test_block_runs_take_the_fixture_reference():
    assert fixture_line("xref") in fit.BLOCKS
    assert fixture_line("Ifeed") in fit.BLOCKS
    assert not re.search(r"^I\w* vdd iref", fit.BLOCKS, re.M | re.I)


def test_stage_run_carries_the_series_resistor():
    deck = fit.stage_deck("header.spice", "netlist.spice", LOADS)
    assert fixture_line("Rseries") in deck
    assert fixture_line("xlg") in deck and fixture_line("xls") in deck
    assert "input_resistance.spice" in deck


def test_spice_noise_factor_known_value():
    # an input density equal to the source's is 3.01 dB
    source = 4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHM
    assert fit.spice_noise_factor(source) == pytest.approx(2.0, rel=1e-12)
    assert fit.spice_noise_factor(0.5 * source) == pytest.approx(1.5, rel=1e-12)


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


def test_simulation_on_a_transient_operating_point_fails(tmp_path):
    # these options skip every DC method, so ngspice takes the transient fallback
    deck = ("fallback\n.options noopiter gminsteps=0 srcsteps=0\nV1 a 0 5\nR1 a b 1k\nD1 b 0 diode\n"
            ".model diode d\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    with pytest.raises(fit.FitFailed, match="transient"):
        fit.run("case", deck, tmp_path, ["vb"])
    assert fit.run("case", deck.replace(" gminsteps=0 srcsteps=0", ""), tmp_path, ["vb"])["vb"] > 0


# Gate, rfin and Cb in place

def gate_current(cgs, cgd, ground, gate, source, drain):
    return 1j * OMEGA * (cgs * (gate - source) + cgd * (gate - drain) + ground * gate)


def test_gate_capacitances_recover_known_values():
    cgs, cgd, ground = 0.43e-12, 0.17e-12, 0.19e-12
    drives = [(0.92 + 0.003j, 0.0, -0.83 + 0.19j), (0.056 - 0.003j, 1.0, 1.10 - 0.19j)]
    found = fit.gate_capacitances([(gate_current(cgs, cgd, ground, *drive), *drive) for drive in drives])
    assert found["cgs"] == pytest.approx(cgs, rel=1e-9, abs=0)
    assert found["cgd"] == pytest.approx(cgd, rel=1e-9, abs=0)
    assert found["ground"] == pytest.approx(ground, rel=1e-9, abs=0)


def test_gate_capacitances_need_two_drives():
    drive = (0.92 + 0.003j, 0.0, -0.83 + 0.19j)
    with pytest.raises(fit.FitFailed, match="two drives"):
        fit.gate_capacitances([(gate_current(0.43e-12, 0.17e-12, 0.19e-12, *drive), *drive)])


def test_gate_capacitances_reject_a_negative_value():
    drives = [(0.92 + 0.003j, 0.0, -0.83 + 0.19j), (0.056 - 0.003j, 1.0, 1.10 - 0.19j)]
    with pytest.raises(fit.FitFailed, match="gate capacitances"):
        fit.gate_capacitances([(gate_current(0.43e-12, -0.17e-12, 0.19e-12, *drive), *drive)
                               for drive in drives])


def test_coupling_capacitance_and_rfin_ground_known_values():
    # 10.3 pF from rfin held to a gate at 56 mV, then 83 fF on rfin with rfin driven
    cb, shunt = 10.3e-12, 83e-15
    assert fit.coupling_capacitance(-1j * OMEGA * cb * 0.056, 0.056) == pytest.approx(cb, rel=1e-12, abs=0)
    gate = 0.916 + 0.003j
    current = 1j * OMEGA * (cb * (1 - gate) + shunt)
    assert fit.rfin_ground(current, gate, cb) == pytest.approx(shunt, rel=1e-9, abs=0)
    assert fit.rfin_ground(current, gate, 2 * cb) != pytest.approx(shunt, rel=0.5, abs=0)


def test_coupling_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(fit.FitFailed, match="Cb in place"):
        fit.coupling_capacitance(1j * OMEGA * 10e-12 * 0.056, 0.056)


def test_core_conductance_takes_the_buffer_out():
    assert fit.core_conductance(0.0104 + 0.0065j, 0.0001 + 0.0015j) == pytest.approx(0.0103 + 0.005j)
    for buffer in (0.0001 + 0.0070j, 0.0110 + 0.0015j):
        with pytest.raises(fit.FitFailed, match="lossy capacitance"):
            fit.core_conductance(0.0104 + 0.0065j, buffer)


CASES = ROOT / "tests/cases/macro_loads"
LOADS = dict.fromkeys(fit.MACRO_NETS, 0.0)


def test_spice_values_take_their_scale():
    assert fit.spice_value("20f") == pytest.approx(20e-15)
    assert fit.spice_value("1.5e-14") == pytest.approx(1.5e-14)
    assert fit.spice_value("2Meg") == pytest.approx(2e6)
    assert fit.spice_value("3m") == pytest.approx(3e-3)
    for text in ("f20", "twelve", ""):
        with pytest.raises(ValueError):
            fit.spice_value(text)


def test_macro_loads_of_a_flat_macro_leave_out_the_leaves():
    loads = fit.macro_loads((CASES / "flat.spice").read_text())
    assert loads["load"] == pytest.approx(15e-15)
    assert loads["vbuf"] == pytest.approx(6e-15)
    assert loads["vsink"] == pytest.approx(2e-15) and loads["standby"] == pytest.approx(2e-15)
    assert loads["iref"] == pytest.approx(1e-15) and loads["lowgain"] == pytest.approx(1e-15)
    assert loads["enable"] == pytest.approx(3e-15)
    assert loads["out"] == 0.0


def test_macro_loads_of_the_schematic_are_its_own():
    loads = fit.macro_loads((CASES / "hierarchical.spice").read_text())
    assert loads["load"] == pytest.approx(20e-15)
    assert sum(loads.values()) == pytest.approx(20e-15)


def test_macro_loads_refuse_a_bad_netlist():
    flat = (CASES / "flat.spice").read_text()
    cases = {
        "no lichen_rx": flat.replace("lichen_rx", "other_top"),
        "has no net vsink": flat.replace("Cw6 vsink standby", "Cw6 standby standby"),
        "unparsed capacitor value": flat.replace("1.2e-14", "twelve"),
        "takes 9.999e-15 F off load": flat.replace("Cw5 load vss 1.2e-14", "Cw5 load vss 1e-18")
            .replace("Cw1 load vdd 2.3e-14", "Cw1 load vdd 1e-14"),
    }
    for message, text in cases.items():
        with pytest.raises(fit.FitFailed, match=message):
            fit.macro_loads(text)


def test_block_runs_carry_the_macro_loads():
    deck = fit.block_deck("header.spice", "netlist.spice", {**LOADS, "load": 15e-15, "vbuf": 6e-15})
    assert "Cmacro_load load 0 1.5e-14" in deck.splitlines()
    assert "Cmacro_vbuf vbuf 0 6e-15" in deck.splitlines()
    assert not re.search(r"^Cmacro_out ", deck, re.M)


def test_whole_amplifier_runs_on_the_netlist_macro():
    deck = fit.amplifier_deck("header.spice", "netlist.spice")
    assert "lichen_rx.spice" not in deck and ".include netlist.spice" in deck.splitlines()


def test_buffer_and_cascode_runs_keep_the_buffer_off_load():
    for deck in (fit.buffer_input_deck("header.spice", "netlist.spice", LOADS),
                 fit.buffer_noise_deck("header.spice", "netlist.spice", 0.0103 + 0.005j, LOADS),
                 fit.cascode_deck("header.spice", "netlist.spice", {**NETWORK, "lg_h": 4.8e-9}, LOADS)):
        assert re.search(r"^xbuffer bufin ", deck, re.M)
        assert not re.search(r"^xbuffer load ", deck, re.M)


def test_buffer_noise_termination_is_the_core_and_noiseless():
    deck = fit.buffer_noise_deck("header.spice", "netlist.spice", 0.0103 + 0.005j, LOADS)
    assert re.search(r"^Rterm term 0 97\.08\d* noisy=0$", deck, re.M)
    assert re.search(rf"^Cterm term 0 {0.005 / OMEGA:.6g}$", deck, re.M)


def test_cascode_run_copies_the_input_network_without_noise():
    deck = fit.cascode_deck("header.spice", "netlist.spice", NETWORK, LOADS)
    for line in ("Rlg lgmid lgend 8 noisy=0", "Rseries lgend rfin 2.5 noisy=0", "Rls lsmid 0 0.77 noisy=0",
                 "Rsource source port 50 noisy=0", "Llg port lgmid 5.2e-09", "Lls deg lsmid 5e-10"):
        assert line in deck.splitlines()
