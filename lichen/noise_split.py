# Per-device noise split

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lichen.measure import MeasureError, check_operating_point, noise_factor, post_noise

FREQUENCY_HZ = 2.45e9
LEAVES = ("lna_core", "lna_buffer")
MACRO = "lichen_rx"
TOP = "top"

# instance names of the leaves in the macro, which prefix their nets in a flat extraction
PREFIXES = {"xcore_": "lna_core", "xbuffer_": "lna_buffer"}

# The device densities must add up to ngspice's own total, or a source was
# lost or counted twice.
SUM_TOLERANCE = 1e-6
NF_TOLERANCE_DB = 0.005


class NetlistError(MeasureError):
    """A deck that cannot be read, or a noise element that is not in it."""


# Raw file

def read_raw(path):
    """Vectors of a one-point ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        variables_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path}: not an ASCII raw file (no Variables or Values section)") from None

    header = {}
    for line in lines[:variables_at]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if points != 1:
        raise MeasureError(f"{path}: needs one frequency, has {points}")

    names = []
    for line in lines[variables_at + 1:values_at]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != count or len(set(names)) != count:
        raise MeasureError(f"{path}: {len(set(names))} distinct names for {count} variables")

    words = " ".join(lines[values_at + 1:]).split()
    if not words or words[0] != "0":
        raise MeasureError(f"{path}: values do not start at point 0")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} values for {count} variables")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def element_densities(vectors, frequency=FREQUENCY_HZ):
    """Output noise density of each noise element, V^2/Hz, with the spectra.

    ngspice names an element's total onoise.<letter>.<path> or onoise_<name>, and
    each of its own sources the same name with a suffix, so a name that extends
    another one is a source and is left out.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"contributions have no vector {name}")
    if abs(vectors["frequency"] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"contributions are at {vectors['frequency']:.6g} Hz, not {frequency:.6g} Hz")

    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    densities = {}
    for name in sorted(names):
        if any(name[:index] in names for index in range(len(name)) if name[index] in "._"):
            continue
        if len(name) < 8 or name[6] not in "._":
            raise MeasureError(f"unparsed noise vector {name}")
        densities[name[7:]] = vectors[name]
    if not densities:
        raise MeasureError("contributions hold no device's noise")
    if any(value < 0 for value in densities.values()):
        raise MeasureError("a device's noise density is negative")

    output = vectors["onoise_spectrum"]
    if output <= 0:
        raise MeasureError("output noise is not positive")
    total = sum(densities.values())
    if abs(total - output) > SUM_TOLERANCE * output:
        raise MeasureError(f"device noise adds up to {total:.6g} V^2/Hz against {output:.6g} V^2/Hz at the output")
    return densities, vectors["inoise_spectrum"], output


# Netlist

@dataclass
class Element:
    name: str
    nets: list
    model: str


@dataclass
class Cell:
    name: str
    ports: list
    elements: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Device:
    path: str
    scope: str
    kind: str
    nets: tuple


def logical_lines(path, seen=None):
    """Lines of a deck with continuations joined and relative includes read in.

    Absolute includes are the kit's, whose subcircuits are taken as devices.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            target = " ".join(words[1:]).strip("'\"")
            if not target.startswith(("/", "$", "~")):
                lines.extend(logical_lines(path.parent / target, seen))
            continue
        lines.append(line)
    return lines


def read_netlist(path):
    """The cells and the top level of a deck whose first line is its title."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    title, _, _ = path.read_text(errors="replace").partition("\n")
    lines = logical_lines(path)
    if lines and lines[0] == title.rstrip():
        lines = lines[1:]

    top = Cell(TOP, [])
    cells = {}
    current = top
    in_control = False
    for line in lines:
        words = line.lower().split()
        key = words[0]
        if key == ".control":
            in_control = True
        elif key == ".endc":
            in_control = False
        elif in_control:
            continue
        elif key == ".subckt":
            if current is not top or len(words) < 2:
                raise NetlistError(f"{path}: unparsed subcircuit line {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1], ports)
            cells[words[1]] = current
        elif key == ".ends":
            current = top
        elif key.startswith("."):
            continue
        else:
            nets, model = element_nets(words)
            current.elements[key] = Element(key, nets, model)
    if current is not top:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return top, cells


def element_nets(words):
    letter = words[0][0]
    if letter == "x":
        terms = []
        for word in words[1:]:
            if "=" in word or word.startswith("{"):
                break
            terms.append(word)
        if len(terms) < 2:
            raise NetlistError(f"unparsed instance {' '.join(words)!r}")
        return terms[:-1], terms[-1]
    if letter == "m":
        if len(words) < 6:
            raise NetlistError(f"unparsed transistor {' '.join(words)!r}")
        return words[1:5], words[5]
    if len(words) < 3:
        raise NetlistError(f"unparsed element {' '.join(words)!r}")
    return words[1:3], ""


def device_kind(element):
    model = element.model
    if "nfet" in model:
        return "nfet"
    if "pfet" in model:
        return "pfet"
    if "res" in model or element.name.startswith("r"):
        return "res"
    if "cap" in model or element.name.startswith("c"):
        return "cap"
    return "other"


def locate(netlist, element_name):
    """The device that holds one noise element, with its nets as named in its leaf.

    Inside lna_core and lna_buffer a net keeps the leaf's own name, and a net
    inside a block of the leaf is named block_net, as the extraction names it.
    Elsewhere nets are named at the bench's top level.
    """
    top, cells = netlist
    parts = element_name.split(".")[1:] if "." in element_name else [element_name]
    if not parts or not all(parts):
        raise NetlistError(f"unparsed noise element {element_name}")

    cell = top
    scope = TOP
    connection = {}
    prefix = ""
    path = []
    for index, part in enumerate(parts):
        element = cell.elements.get(part)
        if element is None:
            raise NetlistError(f"noise element {element_name}: no {part} in {cell.name}")
        path.append(part)
        nets = [rename(net, connection, prefix) for net in element.nets]
        child = cells.get(element.model) if part.startswith("x") else None
        if child is None:
            if not part.startswith("x") and index != len(parts) - 1:
                raise NetlistError(f"noise element {element_name}: {part} is not an instance")
            device = Device(".".join(path), scope, device_kind(element), tuple(nets))
            return leaf_device(device) if scope == MACRO else device
        if len(child.ports) != len(nets):
            raise NetlistError(f"{part}: {len(nets)} nets on the {len(child.ports)} ports of {child.name}")
        if child.name in LEAVES or (child.name == MACRO and flat(child, cells)):
            scope, connection, prefix = child.name, {port: port for port in child.ports}, ""
        else:
            connection, prefix = dict(zip(child.ports, nets)), prefix + part + "_"
        cell = child
    raise NetlistError(f"noise element {element_name} ends on the instance {'.'.join(path)}")


def flat(cell, cells):
    """True for a macro extracted flat, with no instance of a leaf in it."""
    return not any(name.startswith("x") and element.model in LEAVES and element.model in cells
                   for name, element in cell.elements.items())


def leaf_device(device):
    """A device of the flat macro, put back in its leaf with the leaf's net names.

    A net inside a leaf carries the leaf's instance name in front. A device on the
    macro's own nets alone stays in the macro, where its nets must name its group.
    """
    leaves, nets = set(), []
    for net in device.nets:
        for prefix, leaf in PREFIXES.items():
            if net.startswith(prefix):
                leaves.add(leaf)
                net = net[len(prefix):]
                break
        nets.append(net)
    if len(leaves) > 1:
        raise NetlistError(f"{device.path} has nets of both leaves: {' '.join(device.nets)}")
    scope = leaves.pop() if leaves else MACRO
    return Device(device.path, scope, device.kind, tuple(nets))


def rename(net, connection, prefix):
    if net in ("0", "gnd"):
        return "0"
    if net in connection:
        return connection[net]
    return prefix + net


# Groups

def channel(device):
    return {device.nets[0], device.nets[2]}


def ends(device):
    return set(device.nets[:2])


def is_transistor(device):
    return device.kind in ("nfet", "pfet")


def is_input(device):
    return (device.scope == "lna_core" and device.kind == "nfet" and device.nets[1] == "gate"
            and channel(device) == {"casc", "deg"})


def is_follower(device):
    return (device.scope == "lna_buffer" and device.kind == "nfet" and device.nets[1] == "fgate"
            and channel(device) == {"vdd", "out"})


def is_sink(device):
    """M6, on vss or on its source strips at nsink, and the strips themselves."""
    if device.scope != "lna_buffer":
        return False
    if device.kind == "res":
        return ends(device) == {"nsink", "vss"}
    return device.kind == "nfet" and device.nets[1] == "vsink" and channel(device) in ({"out", "vss"}, {"out", "nsink"})


def is_cascode(device):
    if device.scope != "lna_core" or not is_transistor(device):
        return False
    nets = channel(device)
    on_stack = "casc" in nets and bool(nets & {"load", "vdd"})
    on_gate = bool(nets & {"xsteer_m2bgate", "xsteer_m3gate"})
    return on_stack or on_gate


def resistor(scope, first, second):
    # A resistor of the flat macro between two of its own nets has lost its leaf,
    # and such a pair of nets is found in one leaf only.
    def test(device):
        return device.scope in (scope, MACRO) and device.kind == "res" and ends(device) == {first, second}
    return test


GROUPS = (
    ("m1", "M1", is_input),
    ("follower", "follower (M5)", is_follower),
    ("sink", "sink (M6)", is_sink),
    ("rb", "Rb", resistor("lna_buffer", "vbuf", "fgate")),
    ("lg_loss", "loss of Lg", resistor(TOP, "xlg_mid", "lgend")),
    ("ls_loss", "loss of Ls", resistor(TOP, "xls_mid", "0")),
    ("rl", "RL", resistor("lna_core", "vdd", "load")),
    ("cascodes", "cascodes and their switches", is_cascode),
    ("rseries", "Rseries", resistor(TOP, "lgend", "rfin")),
    ("rfeed", "Rfeed", resistor("lna_core", "iref", "gate")),
)
REST = ("rest", "the rest")


def group_devices(netlist, densities, groups=GROUPS):
    """Output noise density and devices of each group, the rest last.

    A device that fits two groups, or a group that no device fits, stops the
    split, because either means that a net was renamed under the rules.
    """
    devices = {}
    for name, density in densities.items():
        device = locate(netlist, name)
        devices[device] = devices.get(device, 0.0) + density

    split = {key: {"label": label, "density": 0.0, "devices": 0} for key, label, _ in groups}
    split[REST[0]] = {"label": REST[1], "density": 0.0, "devices": 0}
    for device, density in devices.items():
        fits = [key for key, _, test in groups if test(device)]
        if len(fits) > 1:
            raise MeasureError(f"{device.path} ({device.scope}, nets {' '.join(device.nets)}) fits {' and '.join(fits)}")
        key = fits[0] if fits else REST[0]
        split[key]["density"] += density
        split[key]["devices"] += 1
    for key, label, _ in groups:
        if split[key]["devices"] == 0:
            raise MeasureError(f"no device fits the group {label}")
    return split


def shares(split, input_noise, output_noise):
    """Each group's share of F - 1, with F - 1 and the noise figure in dB."""
    factor = float(noise_factor(input_noise))
    excess = factor - 1.0
    for entry in split.values():
        entry["share"] = excess * entry["density"] / output_noise
    return excess, 10.0 * math.log10(factor)


def split_run(run_dir):
    run_dir = Path(run_dir)
    check_operating_point(run_dir / "run.log")
    netlist = read_netlist(run_dir / "run.sp")
    densities, input_noise, output_noise = element_densities(read_raw(run_dir / "contributions.raw"))
    split = group_devices(netlist, densities)
    excess, nf_db = shares(split, input_noise, output_noise)
    return split, excess, nf_db, output_noise


# Record

def record(run_dir, noise_dir, made_by, view, corner):
    split, excess, nf_db, output_noise = split_run(run_dir)
    check_operating_point(Path(noise_dir) / "run.log")
    bench_db = post_noise(Path(noise_dir))["nf_db"]
    if abs(bench_db - nf_db) > NF_TOLERANCE_DB:
        raise MeasureError(f"the split gives {nf_db:.4f} dB and the noise bench {bench_db:.4f} dB")

    lines = [
        f"# made by: {made_by}",
        "# Generated file, do not edit.",
        f"# view: {view}",
        f"# corner: {corner}",
        "# High-gain range at 2.45 GHz. Each share is the group's output noise density over the",
        "# amplifier's total, times F - 1. The groups are found by the nets of each device.",
        f"{'group':<30} {'devices':>7} {'density_v2_hz':>14} {'share':>8}",
    ]
    for entry in split.values():
        lines.append(f"{entry['label']:<30} {entry['devices']:>7d} {entry['density']:>14.4e} {entry['share']:>8.4f}")
    lines.append(f"{'total (F - 1)':<30} {sum(entry['devices'] for entry in split.values()):>7d} "
                 f"{output_noise:>14.4e} {excess:>8.4f}")
    lines.append(f"nf_db = {nf_db:.4f}")
    lines.append(f"noise_bench_nf_db = {bench_db:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lichen.noise_split")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="figures of one noise_split run, for signoff")
    post.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    write = commands.add_parser("record", help="the split of one run, checked against the noise bench")
    write.add_argument("run_dir")
    write.add_argument("--noise", required=True, help="run folder of the noise bench at the same corner")
    write.add_argument("--made-by", required=True)
    write.add_argument("--view", required=True)
    write.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "post":
            split, excess, nf_db, _ = split_run(arguments.run_dir)
            print(f"nf_db = {nf_db:.6g}")
            print(f"excess = {excess:.6g}")
            for key, entry in split.items():
                print(f"share_{key} = {entry['share']:.6g}")
        else:
            print(f"noise split of {arguments.run_dir}", file=sys.stderr)
            sys.stdout.write(record(arguments.run_dir, arguments.noise, arguments.made_by,
                                    arguments.view, arguments.corner))
    except MeasureError as error:
        print(f"noise split error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
