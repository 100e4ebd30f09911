# Noise split tests

import shutil
from pathlib import Path

import pytest

from lichen import noise_split
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "noise_split"

# The case's densities are 100e-18 V^2/Hz in all, and its input noise is
# 1.25 times the source's, so each share is 1.25 times its density over 100e-18.
KNOWN_SHARES = {
    "m1": 0.40, "follower": 0.20, "sink": 0.10, "rb": 0.05, "lg_loss": 0.125,
    "ls_loss": 0.025, "rl": 0.075, "cascodes": 0.05, "rseries": 0.0625,
    "rfeed": 0.0125, "rest": 0.15,
}
KNOWN_DEVICES = {
    "m1": 2, "follower": 1, "sink": 1, "rb": 1, "lg_loss": 1, "ls_loss": 1,
    "rl": 1, "cascodes": 2, "rseries": 1, "rfeed": 1, "rest": 3,
}


def split_case(deck="run.sp", contributions="contributions.raw"):
    netlist = noise_split.read_netlist(CASES / deck)
    densities, input_noise, output_noise = noise_split.element_densities(
        noise_split.read_raw(CASES / contributions))
    split = noise_split.group_devices(netlist, densities)
    excess, nf_db = noise_split.shares(split, input_noise, output_noise)
    return split, excess, nf_db


def test_known_split():
    split, excess, nf_db = split_case()
    assert excess == pytest.approx(1.25, rel=1e-9)
    assert nf_db == pytest.approx(3.5218, abs=1e-4)
    assert {key: entry["share"] for key, entry in split.items()} == pytest.approx(KNOWN_SHARES, abs=1e-9)
    assert {key: entry["devices"] for key, entry in split.items()} == KNOWN_DEVICES


def test_shares_add_up_to_the_excess():
    split, excess, _ = split_case()
    assert sum(entry["share"] for entry in split.values()) == pytest.approx(excess, rel=1e-9)


def test_sources_of_an_element_are_not_counted_twice():
    densities, _, _ = noise_split.element_densities(noise_split.read_raw(CASES / "contributions.raw"))
    assert densities["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"] == pytest.approx(20e-18)
    assert densities["rseries"] == pytest.approx(5e-18)
    assert not any(name.endswith((".id", "_thermal", "_1overf")) for name in densities)


def test_nets_are_named_in_the_leaf():
    netlist = noise_split.read_netlist(CASES / "run.sp")
    mirror = noise_split.locate(netlist, "m.xdut.xcore.xbias.xmb1.msky130_fd_pr__nfet_01v8")
    assert mirror.scope == "lna_core"
    assert mirror.nets == ("xbias_nmir", "iref", "xbias_nsrc", "vss")
    coil = noise_split.locate(netlist, "r.xls.r1")
    assert coil.scope == noise_split.TOP
    assert coil.nets == ("xls_mid", "0")


def test_renamed_net_leaves_its_group_empty():
    # the follower's gate has lost its name, so it would fall into the rest
    with pytest.raises(MeasureError, match="follower"):
        split_case(deck="run_renamed.sp")


def test_device_in_two_groups_fails():
    netlist = noise_split.read_netlist(CASES / "run.sp")
    densities, _, _ = noise_split.element_densities(noise_split.read_raw(CASES / "contributions.raw"))
    groups = noise_split.GROUPS + (("gate_nets", "anything on gate", lambda device: "gate" in device.nets),)
    with pytest.raises(MeasureError, match="fits m1 and gate_nets"):
        noise_split.group_devices(netlist, densities, groups)


def test_unknown_element_fails():
    with pytest.raises(MeasureError, match="no x9"):
        split_case(contributions="contributions_unknown.raw")


def test_densities_short_of_the_total_fail():
    with pytest.raises(MeasureError, match="adds up"):
        split_case(contributions="contributions_short.raw")


def test_garbled_raw_fails():
    with pytest.raises(MeasureError, match="unparsed value"):
        split_case(contributions="contributions_garbled.raw")


def test_truncated_raw_fails(tmp_path):
    lines = (CASES / "contributions.raw").read_text().splitlines()
    (tmp_path / "contributions.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="values for"):
        noise_split.read_raw(tmp_path / "contributions.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        noise_split.read_raw(tmp_path / "contributions.raw")


def test_missing_netlist_fails(tmp_path):
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    with pytest.raises(MeasureError, match="cells.spice"):
        noise_split.read_netlist(tmp_path / "run.sp")


def test_post_prints_the_shares(capsys):
    assert noise_split.main(["post", str(CASES)]) == 0
    printed = capsys.readouterr().out
    assert "excess = 1.25" in printed
    assert "share_m1 = 0.4" in printed


def test_post_without_a_run_fails(tmp_path):
    assert noise_split.main(["post", str(tmp_path)]) == 1


def test_record_agrees_with_the_noise_bench():
    text = noise_split.record(CASES, CASES / "noise", "a test", "extracted", "tt")
    assert text.startswith("# made by: a test\n# Generated file")
    assert "nf_db = 3.5218" in text
    assert "noise_bench_nf_db = 3.5218" in text
    assert any(line.startswith("the rest") and line.endswith("0.1500") for line in text.splitlines())


def test_record_off_the_noise_bench_fails():
    # 1.01e-18 against 1.00097e-18 is 0.016 dB higher
    with pytest.raises(MeasureError, match="noise bench"):
        noise_split.record(CASES, CASES / "noise_far", "a test", "extracted", "tt")


@pytest.mark.parametrize("nets, kind, sink", [
    (("out", "vsink", "vss", "vss"), "nfet", True),
    (("out", "vsink", "nsink", "vss"), "nfet", True),
    (("nsink", "vsink", "out", "vss"), "nfet", True),
    (("nsink", "vss", "vss"), "res", True),
    (("vss", "nsink", "vss"), "res", True),
    (("vbuf", "fgate", "vss"), "res", False),
    (("vdd", "fgate", "out", "vss"), "nfet", False),
])
def test_degenerated_sink_takes_its_source_strips(nets, kind, sink):
    device = noise_split.Device("x", "lna_buffer", kind, nets)
    assert noise_split.is_sink(device) is sink
    core = noise_split.Device("x", "lna_core", kind, nets)
    assert noise_split.is_sink(core) is False


def test_flat_macro_devices_go_back_to_their_leaves():
    netlist = noise_split.read_netlist(CASES / "run_flat.sp")
    found = {name: noise_split.locate(netlist, f"m.xdut.{name}.msky130_fd_pr__nfet_01v8")
             for name in ("x1", "x2", "x5", "x6")}
    assert (found["x1"].scope, found["x1"].nets) == ("lna_core", ("deg", "gate", "casc", "vss"))
    assert (found["x2"].scope, found["x2"].nets) == ("lna_core", ("load", "vcas", "casc", "vss"))
    assert (found["x5"].scope, found["x5"].nets) == ("lna_buffer", ("vdd", "fgate", "out", "vss"))
    assert (found["x6"].scope, found["x6"].nets) == ("lna_buffer", ("out", "vsink", "nsink", "vss"))
    assert noise_split.is_input(found["x1"]) and noise_split.is_follower(found["x5"])


def test_flat_macro_device_of_both_leaves_fails():
    netlist = noise_split.read_netlist(CASES / "run_flat.sp")
    with pytest.raises(MeasureError, match="both leaves"):
        noise_split.locate(netlist, "r.xdut.x9")


def test_flat_macro_device_on_its_own_nets_stays_in_the_macro():
    netlist = noise_split.read_netlist(CASES / "run_flat.sp")
    load = noise_split.locate(netlist, "r.xdut.x3")
    strip = noise_split.locate(netlist, "r.xdut.x8")
    assert (load.scope, strip.scope) == (noise_split.MACRO, noise_split.MACRO)
    assert noise_split.resistor("lna_core", "vdd", "load")(load)
    assert not noise_split.resistor("lna_core", "vdd", "load")(strip)
