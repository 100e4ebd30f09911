# Wiring capacitance deletion runs

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from lichen.measure import MeasureError, check_operating_point, post_noise

LEAVES = ("lna_core", "lna_buffer")
MACRO = "lichen_rx"
INSTANCES = ("xcore", "xbuffer")

# net, nets whose coupling to it is kept, and its label in the table
DELETIONS = (
    ("gate", ("rfin",), "gate, without its coupling to rfin"),
    ("casc", (), "casc"),
    ("deg", (), "deg"),
    ("load", (), "load, with the buffer's part"),
)

# The copy of the unmodified deck must give the kept run's own figure.
REPEAT_TOLERANCE_DB = 0.001


def flat_macro(lines):
    """True when the macro is one flat extracted cell rather than its two leaves."""
    cell, found, instances = None, False, 0
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
            found = found or cell == MACRO
        elif words[0] == ".ends":
            cell = None
        elif cell == MACRO and words[0].startswith("x") and words[-1] in LEAVES:
            instances += 1
    return found and instances == 0


def wiring_capacitors(lines):
    """Index, nets and value of every capacitor element of the drawn cells that the deck runs.

    A flat macro holds all the wiring, and the leaves beside it are not run. Otherwise the
    wiring is in the leaves, and the macro's capacitors are estimates.
    """
    drawn = (MACRO,) if flat_macro(lines) else LEAVES
    capacitors = []
    cell = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif cell in drawn and words[0].startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"unparsed capacitor line {line!r}")
            try:
                farads = float(words[3])
            except ValueError:
                raise MeasureError(f"unparsed capacitor value in {line!r}") from None
            capacitors.append((index, words[1], words[2], farads))
    if not capacitors:
        raise MeasureError(f"the netlist has no wiring capacitor in {' or '.join(drawn)}")
    return capacitors


def names(net):
    """A leaf's net under its own name and as the flat macro names it."""
    return {net} | {f"{instance}_{net}" for instance in INSTANCES}


def delete_net(text, net, kept=()):
    """The netlist without the wiring capacitors on one net, and the farads taken out."""
    lines = text.splitlines()
    doomed = set()
    farads = 0.0
    kept_names = set().union(*(names(other) for other in kept))
    for index, first, second, value in wiring_capacitors(lines):
        if first in names(net):
            other = second
        elif second in names(net):
            other = first
        else:
            continue
        if other in kept_names:
            continue
        doomed.add(index)
        farads += value
    if not doomed:
        raise MeasureError(f"no wiring capacitor on {net}")
    kept_lines = [line for index, line in enumerate(lines) if index not in doomed]
    return "\n".join(kept_lines) + "\n", farads


def run_copy(source, spiceinit, folder, cells_text):
    """Run a copy of a kept noise deck with its own cells, and its noise figure."""
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells_text)
    with (folder / "run.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{folder}: ngspice exited with status {status}")
    check_operating_point(folder / "run.log")
    return post_noise(folder)["nf_db"]


def deletion_table(source, spiceinit, schematic, out):
    source, out = Path(source), Path(out)
    for path in (source / "run.sp", source / "cells.spice", Path(spiceinit)):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if out.exists():
        raise MeasureError(f"{out}: remove the old runs first")
    cells = (source / "cells.spice").read_text()

    check_operating_point(source / "run.log")
    kept_db = post_noise(source)["nf_db"]
    print(f"unmodified deck in {out / 'unmodified'}", file=sys.stderr)
    reference_db = run_copy(source, spiceinit, out / "unmodified", cells)
    if abs(reference_db - kept_db) > REPEAT_TOLERANCE_DB:
        raise MeasureError(f"the copy gives {reference_db:.4f} dB and the kept run {kept_db:.4f} dB")

    rows = []
    for net, kept, label in DELETIONS:
        print(f"deleting the wiring on {net} in {out / net}", file=sys.stderr)
        text, farads = delete_net(cells, net, kept)
        nf_db = run_copy(source, spiceinit, out / net, text)
        rows.append((label, farads, nf_db, reference_db - nf_db))

    check_operating_point(Path(schematic) / "run.log")
    schematic_db = post_noise(Path(schematic))["nf_db"]
    return reference_db, rows, schematic_db


def format_table(reference_db, rows, schematic_db):
    rule = f"{'=' * 36}  {'=' * 11}  {'=' * 12}  {'=' * 9}"
    lines = [rule, f"{'Wiring deleted':<36}  {'Capacitance':<11}  {'Noise figure':<12}  NF gained", rule,
             f"{'none, the extracted deck':<36}  {'':<11}  {reference_db:.2f} dB"]
    for label, farads, nf_db, gain_db in rows:
        lines.append(f"{label:<36}  {farads * 1e15:>4.0f} fF{'':<4}  {nf_db:.2f} dB{'':<5}  {gain_db:.2f} dB")
    lines.append(f"{'all wiring, the schematic':<36}  {'':<11}  {schematic_db:.2f} dB{'':<5}  "
                 f"{reference_db - schematic_db:.2f} dB")
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lichen.wiring_deletion")
    parser.add_argument("source", help="kept extracted noise run, with run.sp and cells.spice")
    parser.add_argument("--spiceinit", required=True, help="the .spiceinit of that run's spice folder")
    parser.add_argument("--schematic", required=True, help="kept schematic noise run at the same corner")
    parser.add_argument("--out", required=True, help="new folder for the copies")
    arguments = parser.parse_args(argv)
    try:
        reference_db, rows, schematic_db = deletion_table(arguments.source, arguments.spiceinit,
                                                          arguments.schematic, arguments.out)
    except MeasureError as error:
        print(f"wiring deletion error: {error}", file=sys.stderr)
        return 1
    print(format_table(reference_db, rows, schematic_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
