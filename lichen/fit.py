# Noise model fit at one corner

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lichen import measure, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OMEGA0 = model.OMEGA0
LOW_FREQUENCY = 1e6


class FitFailed(Exception):
    """A block simulation that failed or printed too little."""


# Extraction from port quantities

def input_figures(current_in, current_deg, cb, omega=OMEGA0, drive=1.0):
    """gm and Cin from the currents into rfin and out of deg, deg grounded.

    The gate voltage is the drive less the drop across Cb. Cin is every capacitance
    from the gate to AC ground, and gm is the real part of deg's current per gate volt.
    """
    gate = drive - current_in / (1j * omega * cb)
    cin = (current_in / gate).imag / omega
    gm = (current_deg / gate).real
    return {"gate": gate, "cin": cin, "gm": gm}


def coupling_capacitance(current_in, gate, omega=OMEGA0):
    """Cb in place, from rfin's current with rfin held and the gate's voltage.

    The extracted Cb carries the wiring from the gate to rfin beside its MIM units.
    """
    cb = (current_in / (-1j * omega * gate)).real
    if not cb > 0:
        raise FitFailed(f"Cb in place reads {cb:.4g} F")
    return cb


def rfin_ground(current_in, gate, cb, omega=OMEGA0, drive=1.0):
    """rfin's own capacitance to ground: rfin's current less what flows through Cb."""
    return ((current_in - 1j * omega * cb * (drive - gate)) / (1j * omega)).real


def gate_capacitances(drives, omega=OMEGA0):
    """Cgs, Cgd and the gate's capacitance to ground from two or more drives.

    Each drive gives the gate's current and the voltages of the gate, deg and casc.
    The gate's current is j w (Cgs (vg - vs) + Cgd (vg - vc) + Cg vg), solved by least
    squares over the real and imaginary parts.
    """
    rows, right = [], []
    for current, gate, source, drain in drives:
        columns = [gate - source, gate - drain, gate]
        rows += [[value.real for value in columns], [value.imag for value in columns]]
        scaled = current / (1j * omega)
        right += [scaled.real, scaled.imag]
    if len(rows) < 4:
        raise FitFailed("the gate's capacitances need two drives")
    found, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    cgs, cgd, ground = (float(value) for value in found)
    if cgs <= 0 or cgd < 0 or ground < 0:
        raise FitFailed(f"gate capacitances Cgs {cgs:.4g}, Cgd {cgd:.4g}, to ground {ground:.4g} F")
    return {"cgs": cgs, "cgd": cgd, "ground": ground}


def core_conductance(total, buffer):
    """The core's own admittance at the load node, the buffer's taken out."""
    core = total - buffer
    if core.real <= 0 or core.imag <= 0:
        raise FitFailed(f"the core's admittance {core:.4g} S is not a lossy capacitance")
    return core


def gate_parasitic(stage_gain, network, gm, cin, cascode, omega=OMEGA0, steps=60):
    """Cp for which the model's port-to-load transconductance has the measured size.

    The kit's charge model sends part of the gate's current out through the drain, so
    deg's current cannot split Cin. The stage's gain with its coils and series
    resistance sets Cp instead.
    """
    def size(cp):
        return abs(cascode * model.transconductance(network, gm, cin, cp, omega))

    target = abs(stage_gain)
    low, high = 0.0, 0.95 * cin
    if target <= size(low):
        return 0.0
    if target > size(high):
        raise FitFailed(f"stage gain {target:.4g} S is above the model's at any Cp")
    for _ in range(steps):
        middle = (low + high) / 2
        if size(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def coil_figures(impedance, omega=OMEGA0):
    """Inductance and series resistance of a coil from its impedance at w0."""
    if impedance.imag <= 0 or impedance.real < 0:
        raise FitFailed(f"coil impedance {impedance:.4g} ohm is not a lossy inductor")
    return impedance.imag / omega, impedance.real


def series_resistance(impedance):
    """The series resistor's value from its impedance, which must be real."""
    if impedance.real < 0 or abs(impedance.imag) > 1e-6 * max(abs(impedance), 1.0):
        raise FitFailed(f"series resistor impedance {impedance:.4g} ohm is not a resistance")
    return impedance.real


def cascode_gain(current_load, gm, gate):
    """Share of M1's signal current that reaches the load, as a complex ratio."""
    return current_load / (gm * gate)


def drain_conductance(current_plus, current_minus, step):
    """gdo = dId/dVds at Vds = 0, by a central difference."""
    return (current_plus - current_minus) / (2 * step)


def spice_noise_factor(input_noise, source_ohm=model.SOURCE_OHM):
    """F = 1 + the input-referred noise density over 4 k 290 K Rs."""
    return 1 + input_noise / (4 * model.BOLTZMANN * model.T0 * source_ohm)


def cascode_noise(load_noise, drain_noise, gain, load_conductance, temp_c):
    """Load short-circuit noise less M1's share and RL's: what the cascode adds.

    drain_noise is M1's density where gain takes it to the load.
    """
    thermal = 4 * model.BOLTZMANN * (temp_c + model.KELVIN) * load_conductance
    return load_noise - abs(gain) ** 2 * drain_noise - thermal


# Simulation

def figures_of(text):
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FitFailed(f"unparsed figure {match.group(0)!r}") from None
    return found


def run(name, deck, folder, wanted):
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    try:
        measure.check_operating_point(log)
    except measure.MeasureError as error:
        raise FitFailed(f"{name}: {error}") from None
    found = figures_of(result.stdout)
    missing = [key for key in wanted if key not in found]
    if result.returncode != 0 or missing or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FitFailed(f"{name}: ngspice exit {result.returncode}, missing {missing}; "
                        f"see {folder / (name + '.log')}")
    return found


def preamble(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
"""


BLOCKS = f"""
* supplies and the fixture's pfet mirror reference
.include {BENCHES / 'reference.spice'}
Vdd vdd 0 {{vdd}}
Vdd_iref vdd_iref 0 {{vdd}}
Vdd_ref vdd_ref 0 {{vdd}}
.param ifeed=200u
Ifeed ref_feed 0 {{ifeed}}
xref iref ref_feed vdd_iref vdd_ref reference
Vpin lowgain 0 0
Venable enable 0 {{vdd}}

* blocks
xcore rfin deg load lowgain enable standby iref vbuf vsink vdd 0 lna_core
xbuffer load vbuf vsink standby out vdd 0 lna_buffer
Cmix out 0 100f
"""


# nets that the macro joins, as the block runs name them
MACRO_NETS = ("load", "vbuf", "vsink", "standby", "out", "iref", "lowgain", "enable")
LEAVES = ("lna_core", "lna_buffer")

# An extraction may put a little less on a net in the macro than in the leaf alone.
MACRO_LOAD_FLOOR = -1e-15


def subcircuits(text):
    """Each subcircuit's body lines, by name."""
    found, name = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            name = words[1]
            found[name] = []
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with its scale suffix, such as 20f or 1.5e-14."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net_capacitance(body, nets):
    """Farads of every capacitor element on each net of a body."""
    total = dict.fromkeys(nets, 0.0)
    for words in body:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise FitFailed(f"unparsed capacitor line {' '.join(words)!r}")
        try:
            farads = spice_value(words[3])
        except ValueError:
            raise FitFailed(f"unparsed capacitor value in {' '.join(words)!r}") from None
        for net in set(words[1:3]) & set(nets):
            total[net] += farads
    return total


def macro_loads(text, nets=MACRO_NETS):
    """The capacitance that the macro adds on each net that joins its leaves.

    A flat extracted macro holds its leaves' capacitors too, so theirs are taken out.
    A macro that instantiates the leaves, as the schematic does, adds its own alone.
    """
    cells = subcircuits(text)
    if "lichen_rx" not in cells:
        raise FitFailed("the netlist has no lichen_rx")
    body = cells["lichen_rx"]
    named = {word for words in body for word in words}
    missing = [net for net in nets if net not in named]
    if missing:
        raise FitFailed(f"lichen_rx has no net {', '.join(missing)}")
    loads = net_capacitance(body, nets)
    if not any(words[0].startswith("x") and words[-1] in LEAVES for words in body):
        for leaf in LEAVES:
            if leaf not in cells:
                raise FitFailed(f"the netlist has no {leaf}")
            for net, farads in net_capacitance(cells[leaf], nets).items():
                loads[net] -= farads
    for net, farads in loads.items():
        if farads < MACRO_LOAD_FLOOR:
            raise FitFailed(f"the macro takes {-farads:.4g} F off {net}")
        loads[net] = max(farads, 0.0)
    return loads


def load_lines(loads):
    """The macro's loads as capacitors on the block runs' nets."""
    lines = "".join(f"Cmacro_{net} {net} 0 {farads:.6g}\n" for net, farads in loads.items() if farads > 0)
    return "\n* the macro's own capacitance on the nets that join the leaves\n" + lines


def blocks(loads, buffer_input="load"):
    """Both leaves with the macro's loads, the buffer's input on its own node if asked."""
    return BLOCKS.replace("xbuffer load ", f"xbuffer {buffer_input} ") + load_lines(loads)


def core_circuit(loads):
    """The core and buffer with the input driven hard, deg grounded and load shorted."""
    return blocks(loads) + """
* port drive and current senses
Vrf rfin 0 dc 0 ac 1
Vdeg deg 0 dc 0 ac 0
Vload load short 0
Vtest short cap dc 0 ac 0
Cshort cap 0 1
Hdeg sense_deg 0 Vdeg 1
"""


def printed(name, expression):
    return f'let {name} = {expression}\necho "{name} = $&{name}"'


def printed_complex(name, expression):
    value = f"{name}_value"
    return "\n".join([f"let {value} = {expression}", printed(f"{name}_re", f"real({value})"),
                      printed(f"{name}_im", f"imag({value})")])


def block_deck(header, netlist, loads):
    return preamble("lichen-rx model fit, block runs", header, netlist) + core_circuit(loads) + f"""
.control
set num_threads=1
set sqrnoise
op
{printed("gate_dc", "v(iref)")}

* drive rfin
ac lin 1 {model.F0} {model.F0}
{printed_complex("in", "-i(vrf)")}
{printed_complex("deg", "i(vdeg)")}
{printed_complex("load", "-i(vload)")}
{printed_complex("gate", "v(xcore.gate)")}
{printed_complex("casc", "v(xcore.casc)")}

* drive deg
alter vrf ac = 0
alter vdeg ac = 1
ac lin 1 {model.F0} {model.F0}
{printed_complex("in_deg", "-i(vrf)")}
{printed_complex("gate_deg", "v(xcore.gate)")}
{printed_complex("casc_deg", "v(xcore.casc)")}

* drive load
alter vdeg ac = 0
alter vtest ac = 1
ac lin 1 {model.F0} {model.F0}
{printed_complex("yload", "-i(vload)")}
{printed_complex("buffer", "v(out)")}
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
{printed("yload_low", "real(-i(vload))")}

* noise with rfin held and load shorted
alter vtest ac = 0
alter vrf ac = 1
noise v(sense_deg) vrf lin 1 {model.F0} {model.F0}
{printed("deg_noise", "onoise_spectrum")}
.endc
.end
"""


def buffer_circuit(loads):
    """The core and buffer, the buffer's input on its own node bufin."""
    return blocks(loads, "bufin") + """
* rfin and deg held, the core's load left on RL and the cascode
Vrf rfin 0 0
Vdeg deg 0 0
"""


def buffer_input_deck(header, netlist, loads):
    """The buffer's input admittance, bufin driven."""
    return preamble("lichen-rx model fit, buffer input", header, netlist) + buffer_circuit(loads) + f"""
Vbufin bufin 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 {model.F0} {model.F0}
{printed_complex("ybuffer", "-i(vbufin)")}
.endc
.end
"""


def buffer_noise_deck(header, netlist, core, loads, omega=OMEGA0):
    """The buffer's output noise with bufin on a noiseless copy of the core's admittance."""
    return preamble("lichen-rx model fit, buffer noise", header, netlist) + buffer_circuit(loads) + f"""
* the core's admittance at w0, noiseless
Vterm bufin term dc 0 ac 1
Rterm term 0 {1 / core.real:.6g} noisy=0
Cterm term 0 {core.imag / omega:.6g}
.control
set num_threads=1
set sqrnoise
noise v(out) vterm lin 1 {model.F0} {model.F0}
{printed("out_noise", "onoise_spectrum")}
.endc
.end
"""


M1_ROWS = 4


def replica_deck(header, gate_volts, step):
    """M1's own fingers at the core's gate voltage, drain swept through 0 V."""
    rows = "\n".join(
        f"XM1{index} drain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=135 nf=60\n"
        "+ ad={30*2.25*0.29} as={31*2.25*0.29} pd={60*(2.25+0.29)} ps={62*(2.25+0.29)}"
        for index in range(1, M1_ROWS + 1))
    return f"""lichen-rx model fit, drain conductance
.include {header}
Vgate gate 0 {gate_volts}
Vdrain drain 0 0
{rows}
.control
set num_threads=1
alter vdrain dc = {step}
op
{printed("plus", "-i(vdrain)")}
alter vdrain dc = {-step}
op
{printed("minus", "-i(vdrain)")}
.endc
.end
"""


def rfeed_deck(header):
    """Rfeed's drawn size, read at this corner."""
    return f"""lichen-rx model fit, Rfeed
.include {header}
Vtest top 0 1
XRFEED top 0 0 sky130_fd_pr__res_high_po_0p69 l=52
.control
set num_threads=1
op
{printed("rfeed", "1/(-i(vtest))")}
.endc
.end
"""


def network_deck(coils=BENCHES / "coils.spice", resistance=BENCHES / "input_resistance.spice"):
    """Lg, Ls and Rseries as the fixture instantiates them, each driven alone."""
    return f"""lichen-rx model fit, input network
.include {coils}
.include {resistance}
Vlg lg 0 dc 0 ac 1
xlg lg 0 coil l={{lg}}
Vls ls 0 dc 0 ac 1
xls ls 0 coil l={{ls}}
Vseries series 0 dc 0 ac 1
Rseries series 0 {{rseries}}
.control
set num_threads=1
ac lin 1 {model.F0} {model.F0}
{printed_complex("lg", "-1/i(vlg)")}
{printed_complex("ls", "-1/i(vls)")}
{printed_complex("series", "-1/i(vseries)")}
.endc
.end
"""


def stage_deck(header, netlist, loads):
    """The core between its coils and a 50 ohm port, load shorted."""
    return preamble("lichen-rx model fit, stage gain", header, netlist) + blocks(loads) + f"""
* port, coils and the input loop's series resistance
.include {BENCHES / 'coils.spice'}
.include {BENCHES / 'input_resistance.spice'}
Vsource source 0 dc 0 ac 1
Rsource source port 50
xlg port lgend coil l={{lg}}
Rseries lgend rfin {{rseries}}
xls deg 0 coil l={{ls}}
Vload load short 0
Cshort short 0 1
.control
set num_threads=1
ac lin 1 {model.F0} {model.F0}
{printed("stage_gain", "mag(i(vload))")}
.endc
.end
"""


def cascode_deck(header, netlist, network, loads):
    """The core on a noiseless copy of its input network, load shorted, buffer held off load."""
    return preamble("lichen-rx model fit, cascode noise", header, netlist) + blocks(loads, "bufin") + f"""
Vbufin bufin 0 0

* port, coils and series resistance, noiseless
Vsource source 0 dc 0 ac 1
Rsource source port 50 noisy=0
Llg port lgmid {network["lg_h"]:.6g}
Rlg lgmid lgend {network["lg_ohm"]:.6g} noisy=0
Rseries lgend rfin {network["rseries_ohm"]:.6g} noisy=0
Lls deg lsmid {network["ls_h"]:.6g}
Rls lsmid 0 {network["ls_ohm"]:.6g} noisy=0
Vload load short 0
Cshort short 0 1
Hload sense_load 0 Vload 1
.control
set num_threads=1
set sqrnoise
ac lin 1 {model.F0} {model.F0}
{printed("stage_load", "mag(i(vload))")}
noise v(sense_load) vsource lin 1 {model.F0} {model.F0}
{printed("stage_noise", "onoise_spectrum")}
.endc
.end
"""


def amplifier_deck(header, netlist):
    """The whole amplifier between its coils, as the noise bench, on the netlist's macro."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return preamble("lichen-rx model fit, whole amplifier", header, netlist) + f"""
.include {kit}
.include {BENCHES / 'coils.spice'}
.include {BENCHES / 'input_resistance.spice'}
.include {BENCHES / 'reference.spice'}
.include {BENCHES / 'fixture.spice'}
.param lowgain=0
Vpin pin 0 {{lowgain*vdd}}
Venable enable_pin 0 {{vdd}}
Vsource source 0 dc 0 ac 1
Rsource source port 50 noisy=0
.control
set num_threads=1
set sqrnoise
noise v(out) Vsource lin 1 {model.F0} {model.F0}
{printed("input_noise", "inoise_spectrum")}
.endc
.end
"""


def input_network(folder, coils=BENCHES / "coils.spice",
                  resistance=BENCHES / "input_resistance.spice"):
    """The fit's coils and series resistor, read from the bench files by ngspice."""
    found = run("network", network_deck(coils, resistance), folder,
                ["lg_re", "lg_im", "ls_re", "ls_im", "series_re", "series_im"])
    lg_h, lg_ohm = coil_figures(complex(found["lg_re"], found["lg_im"]))
    ls_h, ls_ohm = coil_figures(complex(found["ls_re"], found["ls_im"]))
    rseries = series_resistance(complex(found["series_re"], found["series_im"]))
    return {"lg_h": lg_h, "lg_ohm": lg_ohm, "ls_h": ls_h, "ls_ohm": ls_ohm, "rseries_ohm": rseries}


def fit_corner(header, netlist, folder, temp_c):
    loads = macro_loads(Path(netlist).read_text())
    network = input_network(folder)
    block = run("block", block_deck(header, netlist, loads), folder,
                [f"{name}_{part}" for name in ("in", "deg", "load", "gate", "casc", "in_deg", "gate_deg",
                                               "casc_deg", "yload", "buffer")
                 for part in ("re", "im")] + ["gate_dc", "yload_low", "deg_noise"])
    step = 0.005
    replica = run("replica", replica_deck(header, block["gate_dc"], step), folder, ["plus", "minus"])
    rfeed = run("rfeed", rfeed_deck(header), folder, ["rfeed"])
    stage = run("stage", stage_deck(header, netlist, loads), folder, ["stage_gain"])
    buffer_input = run("buffer_input", buffer_input_deck(header, netlist, loads), folder,
                       ["ybuffer_re", "ybuffer_im"])
    whole = run("amplifier", amplifier_deck(header, netlist), folder, ["input_noise"])

    def value(name):
        return complex(block[f"{name}_re"], block[f"{name}_im"])

    # Cb in place, then rfin's and the gate's capacitances
    cb = coupling_capacitance(value("in_deg"), value("gate_deg"))
    network["cb_f"] = cb
    shunt = rfin_ground(value("in"), value("gate"), cb)
    gate_current = value("in") - 1j * OMEGA0 * shunt
    capacitances = gate_capacitances([
        (gate_current, value("gate"), 0.0, value("casc")),
        (value("in_deg"), value("gate_deg"), 1.0, value("casc_deg"))])
    found = input_figures(gate_current, value("deg"), cb)
    gain = cascode_gain(value("load"), found["gm"], found["gate"])

    # buffer with the core's admittance on its input
    total = value("yload")
    core = core_conductance(total, complex(buffer_input["ybuffer_re"], buffer_input["ybuffer_im"]))
    follower = run("buffer_noise", buffer_noise_deck(header, netlist, core, loads), folder, ["out_noise"])
    cascode = run("cascode", cascode_deck(header, netlist, network, loads), folder, ["stage_load", "stage_noise"])
    load_impedance = 1 / total
    buffer_gain = value("buffer")
    fit = {
        "temp_c": temp_c,
        "gate_dc_v": block["gate_dc"],
        "gm_s": found["gm"],
        "gdo_s": drain_conductance(replica["plus"], replica["minus"], step),
        "cin_f": found["cin"],
        "cp_f": gate_parasitic(stage["stage_gain"], network, found["gm"], found["cin"], gain),
        "cb_f": cb,
        "rfin_ground_f": shunt,
        "gate_source_f": capacitances["cgs"],
        "gate_drain_f": capacitances["cgd"],
        "gate_ground_f": capacitances["ground"],
        "drain_noise_a2_hz": block["deg_noise"],
        "cascode_gain_re": gain.real,
        "cascode_gain_im": gain.imag,
        "load_conductance_s": block["yload_low"],
        "load_re_ohm": load_impedance.real,
        "load_im_ohm": load_impedance.imag,
        "core_load_re_s": core.real,
        "core_load_im_s": core.imag,
        "follower_noise_v2_hz": follower["out_noise"] / abs(buffer_gain) ** 2,
        "rfeed_ohm": rfeed["rfeed"],
        "lg_h": network["lg_h"],
        "lg_ohm": network["lg_ohm"],
        "ls_h": network["ls_h"],
        "ls_ohm": network["ls_ohm"],
        "rseries_ohm": network["rseries_ohm"],
    }

    # the cascode's share with M1 on its own input network
    source = 4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHM
    referred = (model.drain_term(fit) + model.rfeed_term(fit)) * source
    fit["cascode_noise_a2_hz"] = cascode_noise(cascode["stage_noise"], referred, cascode["stage_load"],
                                               block["yload_low"], temp_c)
    spice_factor = spice_noise_factor(whole["input_noise"])
    return fit, spice_factor


def report(fit, spice_factor):
    found = model.terms(fit)
    model_db = model.noise_figure_db(fit)
    spice_db = 10 * math.log10(spice_factor)
    lines = {
        "gm_ms": fit["gm_s"] * 1e3,
        "gdo_ms": fit["gdo_s"] * 1e3,
        "cin_pf": fit["cin_f"] * 1e12,
        "cp_pf": fit["cp_f"] * 1e12,
        "cgs_pf": fit["gate_source_f"] * 1e12,
        "cgd_pf": fit["gate_drain_f"] * 1e12,
        "gamma": model.gamma_gdo(fit) / fit["gdo_s"],
        "q": model.quality_factor(fit["cin_f"]),
    }
    lines.update({f"f_{name}": value for name, value in found.items()})
    lines.update({"nf_model_db": model_db, "nf_spice_db": spice_db,
                  "nf_error_db": abs(model_db - spice_db)})
    return lines


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"fit error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        fit, spice_factor = fit_corner(header, netlist, folder, temp_c)
    except FitFailed as error:
        print(f"fit error: {error}", file=sys.stderr)
        return 1
    lines = report(fit, spice_factor)

    # record for make model
    with (folder / "fit.txt").open("w") as record:
        record.write(f"corner = {corner}\n")
        record.write(f"vdd_v = {vdd}\n")
        for name, value in {**fit, **lines}.items():
            record.write(f"{name} = {value:.6g}\n")

    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
