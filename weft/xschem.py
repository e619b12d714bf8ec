# Schematic export with xschem

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
RCFILE = "libs.tech/xschem/xschemrc"
PORTS = {
    "weft_pdice_lat_1": "Q D CK VDD VSS",
    "weft_dice_lat_1": "Q D CK VDD VSS",
    "weft_cgdice_lat_1": "Q D CK VDD VSS",
    "weft_dlhq_2": "Q D GATE VDD VSS",
    "weft_dlhq_4": "Q D GATE VDD VSS",
    "weft_icgtp_2": "GCLK CLK E TE VDD VSS",
    "weft_icgtp_4": "GCLK CLK E TE VDD VSS",
    "weft_icgdice_1": "GCLK CLK E TE VDD VSS",
    "weft_ckmux2_2": "X A0 A1 S VDD VSS",
    "weft_ckmux2_4": "X A0 A1 S VDD VSS",
    "weft_spdice_lat_1": "Q D SCD SCE CK VDD VSS",
}


class ExportError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def xschem_home(out):
    """A HOME with a .xschem folder, which xschem needs even in batch mode."""
    home = os.environ.get("HOME", "")
    if home and Path(home, ".xschem").is_dir():
        return home
    if not home or not os.access(home, os.W_OK):
        home = str(out.resolve() / ".xschem_home")
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    return home


def subckt_ports(text, cell):
    lines = re.sub(r"\n\+", " ", text).split("\n")
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if not heads:
        raise ExportError("xschem wrote no .subckt line")
    if heads[0][1] != cell:
        raise ExportError(f"the .subckt is named {heads[0][1]}, not {cell}")
    return heads[0][2:]


def pininfo(text):
    found = re.search(r"(?m)^\*\.PININFO\s+(.*)$", text)
    if not found:
        raise ExportError("xschem wrote no *.PININFO line")
    return [item.split(":")[0] for item in found[1].split()]


def export(schematic, out, ports=None):
    schematic, out = Path(schematic), Path(out)
    cell = schematic.stem
    expected = (ports or PORTS.get(cell, "")).split()
    if not expected:
        raise ExportError(f"no port order known for {cell}; give --ports")
    if not schematic.is_file():
        raise ExportError(f"no schematic {schematic}")
    root = os.environ.get("PDK_ROOT", "")
    rcfile = Path(root, KIT, RCFILE)
    if not root or not rcfile.is_file():
        raise ExportError(f"no xschemrc of the kit under PDK_ROOT ({root or 'unset'})")

    # Remove a stale netlist first
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    # Run xschem in batch mode
    # PDK must name this kit, because the kit's xschemrc reads it and the machine may set it for another.
    environment = dict(os.environ, PDK=KIT, HOME=xschem_home(out))
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-o", str(out.resolve()),
        "-N", netlist.name,
        str(schematic.resolve()),
    ]
    progress(f"xschem: netlisting {schematic}")
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExportError("xschem is not installed or not on PATH") from None
    if done.returncode != 0:
        last = (done.stderr or done.stdout).strip().split("\n")[-1]
        raise ExportError(f"xschem exited with status {done.returncode}: {last}")
    if not netlist.is_file():
        raise ExportError(f"xschem wrote no {netlist}")

    # Check the netlist
    text = netlist.read_text()
    missing = re.findall(r"(?m)^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text)
    if missing:
        raise ExportError(f"{len(missing)} symbols not found, first {missing[0][1]} for {missing[0][0]}")
    found = subckt_ports(text, cell)
    if found != expected:
        raise ExportError(f"port order is {' '.join(found)}, expected {' '.join(expected)}")
    if sorted(pininfo(text)) != sorted(expected):
        raise ExportError(f"*.PININFO lists {' '.join(pininfo(text))}, expected {' '.join(expected)}")
    devices = len(re.findall(r"(?m)^X\S+\s.*\bsg13_(lv|hv)_[np]mos\b", text))
    progress(f"xschem: wrote {netlist} ({devices} devices, ports {' '.join(found)})")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.xschem", description="Export a schematic to a SPICE subcircuit.")
    parser.add_argument("schematic", help="the .sch file; the cell takes its name")
    parser.add_argument("--out", default="build/netlist", help="folder for CELL.spice (default build/netlist)")
    parser.add_argument("--ports", help="expected port order, for a cell not in the table")
    args = parser.parse_args(argv)
    try:
        export(args.schematic, args.out, args.ports)
    except ExportError as error:
        print(f"weft.xschem: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
