# Touchstone files for system simulation

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lichen.measure import MeasureError, check_operating_point, column, read_table

TONE_HZ = 2.45e9
REFERENCE_OHM = 50.0
VECTORS = "sparameters.txt"
RANGES = {0: "high", 1: "low"}
VIEWS = {"pex": "extracted", "sch": "schematic"}
TOP_CELL = "lichen_rx"


@dataclass(frozen=True)
class Form:
    bench: str
    name: str
    ports: tuple
    log_figure: str
    holds: tuple


FORMS = (
    Form("touchstone_macro", "macro", ("rfin", "deg", "out"), "rdeg_ohm", (
        "Inside: the bare lichen_rx macro, with only the bench's bias tees on its RF pins.",
        "Outside: the gate coil Lg, the degeneration coil Ls, Rseries and the 100 fF mixer gate.",
        "Extraction is capacitance only, so M1's gate and source route is not in this file.",
        "The benches carry it as Rseries, {rseries} ohm in series with Lg at rfin",
        "(benches/input_resistance.spice, an estimate from the drawn geometry).",
        "Bias: vdd, the bench's reference current into iref, and kit buffers on lowgain and enable,",
        "as benches/fixture.spice gives them. rfin and deg go to ground at DC through ideal 1 mH",
        "chokes (deg's with the {resistance} ohm loss of Ls, so that M1 takes the benches' current) and",
        "reach their ports through 1 uF. out has no DC load and reaches its port through 1 uF.",
        "deg is an RF terminal. Port 2 must be closed with the degeneration coil, because",
        "deg taken to ground removes the input's real part.",
    )),
    Form("touchstone_amplifier", "amplifier", ("port", "out"), "rseries_ohm", (
        "The whole amplifier as the benches see it, port 1 at the source side of Lg.",
        "Inside: Lg {lg} and Ls {ls} with a Q of 10 at 2.45 GHz, Rseries {rseries} ohm",
        "(M1's gate and source route, an estimate from the drawn geometry), and the 100 fF mixer",
        "gate on out, with bias as benches/fixture.spice gives it.",
        "Port 2 reaches out through a 100 nF DC block, as in benches/sp.sp, so out has no DC load.",
    )),
)


@dataclass(frozen=True)
class Run:
    form: Form
    corner: str
    lowgain: int
    folder: Path


# Readers

def read_sparameters(path, ports):
    """An S-matrix for each frequency from a wrdata file of S_1_1 ... S_n_n."""
    table = read_table(path)
    frequency = np.real(column(table, "frequency"))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    s = np.zeros((len(frequency), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            name = f"S_{i + 1}_{j + 1}"
            values = column(table, name)
            if not np.iscomplexobj(values):
                raise MeasureError(f"{path}: {name} is not complex")
            s[:, i, j] = values
    return frequency, s


def network(frequency, s, name, comments=""):
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s,
                        z0=REFERENCE_OHM, name=name, comments=comments)


def at_frequency(frequency, values, target=TONE_HZ):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target / 1e9:g} GHz")
    return values[index]


def db(value):
    return 20.0 * math.log10(abs(value))


def log_figures(log_path):
    """The name = value lines that a deck echoes into its run log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_conditions(deck_path):
    """Corner name and its conditions from the line signoff puts at the top of a run deck."""
    path = Path(deck_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no run deck")
    first = path.read_text(errors="replace").splitlines()[:1]
    match = re.fullmatch(r"\* run at ((\w+), [\d.]+ V, -?[\d.]+ C.*)", first[0].strip()) if first else None
    if not match:
        raise MeasureError(f"{path}: no corner line at the top")
    return match.group(2), match.group(1)


def deck_parameter(deck_path, name):
    text = Path(deck_path).read_text(errors="replace")
    match = re.search(rf"^\.param\b.*?\b{name}=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{deck_path}: no parameter {name}")
    return match.group(1)


# View

def listed_layouts(config_path):
    """Cells with a layout in a configuration and the configurations it includes."""
    cells = []
    path = Path(config_path)
    seen = set()
    while path is not None:
        if path in seen or not path.is_file():
            raise MeasureError(f"{path}: no such configuration")
        seen.add(path)
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: not TOML ({error})") from None
        cells += [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
        path = Path(config["include"]) if "include" in config else None
    return cells


def view_text(view, config_path):
    if view == "sch":
        return "schematic of lichen_rx (design/lichen_rx.spice and the netlists it instantiates)"
    cells = listed_layouts(config_path)
    if not cells:
        raise MeasureError(f"{config_path}: no cell has a layout, so there is no extracted view")
    if TOP_CELL in cells:
        return f"extracted layout of the {TOP_CELL} macro, which places lna_core and lna_buffer, capacitance only"
    return f"extracted layout of {' and '.join(cells)}, capacitance only, joined by the top netlist design/lichen_rx.spice"


# Runs

def find_runs(root, corners):
    """Every form's run folder at each corner and range, failing on one missing."""
    runs = []
    for form in FORMS:
        bench = Path(root) / "spec" / form.bench
        found = {}
        for folder in sorted(bench.glob("*_lowgain_*")):
            match = re.fullmatch(r"(\w+?)_lowgain_([01])(?:\.0)?", folder.name)
            if match:
                found[(match.group(1), int(match.group(2)))] = folder
        for corner in corners:
            for lowgain in RANGES:
                if (corner, lowgain) not in found:
                    raise MeasureError(f"{bench}: no run at {corner} with lowgain {lowgain}")
                runs.append(Run(form, corner, lowgain, found[(corner, lowgain)]))
    return runs


def file_name(run, view):
    suffix = f".s{len(run.form.ports)}p"
    return f"{TOP_CELL}_{run.form.name}_{VIEWS[view]}_{run.corner}_{RANGES[run.lowgain]}{suffix}"


def henries(value):
    """A SPICE inductance such as 4.8n, written as 4.8 nH."""
    match = re.fullmatch(r"([\d.]+)([munp]?)", value.lower())
    if not match:
        raise MeasureError(f"inductance {value!r} not understood")
    return f"{match.group(1)} {match.group(2)}H"


def header(run, view_line, made_by, rseries_ohm):
    deck = run.folder / "run.sp"
    corner, conditions = run_conditions(deck)
    if corner != run.corner:
        raise MeasureError(f"{deck}: run at {corner}, filed under {run.corner}")
    figures = log_figures(run.folder / "run.log")
    for name in ("idd_ma", run.form.log_figure):
        if name not in figures:
            raise MeasureError(f"{run.folder}/run.log: no {name}")
    values = {"lg": henries(deck_parameter(deck, "lg")), "ls": henries(deck_parameter(deck, "ls")),
              "resistance": f"{figures[run.form.log_figure]:.2f}", "rseries": f"{rseries_ohm:.2f}"}

    ports = ", ".join(f"{number} {name}" for number, name in enumerate(run.form.ports, 1))
    lines = [
        f"Lichen-RX {run.form.name}, cell {TOP_CELL}",
        f"View: {view_line}",
        f"Corner: {conditions}",
        f"Range: {RANGES[run.lowgain]} gain (lowgain {run.lowgain})",
        f"Ports: {ports}, each against vss with a {REFERENCE_OHM:g} ohm reference",
    ]
    lines += [line.format(**values) for line in run.form.holds]
    lines += [
        f"Supply current into vdd and iref: {figures['idd_ma']:.3f} mA",
        f"Made by: {made_by}",
        f"Deck: benches/{run.form.bench}.sp",
    ]
    return lines


def write_run(run, out_dir, view, view_line, made_by, rseries_ohm):
    frequency, s = read_sparameters(run.folder / VECTORS, len(run.form.ports))
    comments = "\n".join(" " + line for line in header(run, view_line, made_by, rseries_ohm))
    path = Path(out_dir) / file_name(run, view)
    result = network(frequency, s, path.stem, comments)
    result.write_touchstone(str(path.with_suffix("")), skrf_comment=False,
                            format_spec_A="{:.9e}", format_spec_B="{:.9e}", format_spec_freq="{:.6e}")
    return path, frequency, s


# Commands

def post(run_dir):
    """Figures at 2.45 GHz of one run, for signoff to print."""
    run_dir = Path(run_dir)
    check_operating_point(run_dir / "run.log")
    table = read_table(run_dir / VECTORS)
    ports = 3 if "S_3_3" in table else 2
    frequency, s = read_sparameters(run_dir / VECTORS, ports)
    figures = {"s11_db": db(at_frequency(frequency, s[:, 0, 0]))}
    figures["s21_db"] = db(at_frequency(frequency, s[:, 1, 0]))
    if ports == 3:
        figures["s31_db"] = db(at_frequency(frequency, s[:, 2, 0]))
    return figures


def write(root, out_dir, view, config_path, corners, made_by):
    view_line = view_text(view, config_path)
    runs = find_runs(root, corners)
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    # take Rseries for the macro's header from the amplifier's run at the same corner and range
    rseries = {}
    for run in runs:
        if run.form.log_figure == "rseries_ohm":
            figures = log_figures(run.folder / "run.log")
            if "rseries_ohm" not in figures:
                raise MeasureError(f"{run.folder}/run.log: no rseries_ohm")
            rseries[(run.corner, run.lowgain)] = figures["rseries_ohm"]

    for run in runs:
        path, frequency, s = write_run(run, out_dir, view, view_line, made_by, rseries[(run.corner, run.lowgain)])
        out_port = len(run.form.ports)
        gain = db(at_frequency(frequency, s[:, out_port - 1, 0]))
        match = db(at_frequency(frequency, s[:, 0, 0]))
        print(f"wrote {path} ({path.stat().st_size} bytes), at 2.45 GHz S11 {match:.2f} dB, "
              f"S{out_port}1 {gain:.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lichen.touchstone")
    commands = parser.add_subparsers(dest="command", required=True)
    post_parser = commands.add_parser("post")
    post_parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    write_parser = commands.add_parser("write")
    write_parser.add_argument("root")
    write_parser.add_argument("--out", required=True)
    write_parser.add_argument("--view", choices=sorted(VIEWS), required=True)
    write_parser.add_argument("--config", required=True)
    write_parser.add_argument("--corners", required=True)
    write_parser.add_argument("--made-by", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "post":
            for name, value in post(args.run_dir).items():
                print(f"{name} = {value:.6g}")
        else:
            write(args.root, args.out, args.view, args.config, args.corners.split(","), args.made_by)
    except MeasureError as error:
        print(f"touchstone error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
