# Pin access between kit cells

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
SITE = "CoreSite"
NEIGHBOURS = ("sg13g2_dlhq_1", "sg13g2_mux2_2")
ORIENTATIONS = ("N", "FS")
LEAST = 1
TCL = Path(__file__).with_name("pinaccess.tcl")
DEFAULT_OUT = Path("build/pinaccess")

# OpenDB names of the DEF orientations
ORIENT_NAMES = {"R0": "N", "MX": "FS"}

NUMBER = r"(-?\d+(?:\.\d+)?)"
NO_ACCESS = re.compile(r"DRT-0073\]\s+No access point for (\S+)/(\S+)\s+\((\S+)\)")


class PinAccessError(Exception):
    pass


def progress(message):
    print(f"pinaccess: {message}", flush=True)


def platform():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PinAccessError("FLOW_HOME is not set; it must hold OpenROAD-flow-scripts' flow folder")
    folder = Path(flow) / "platforms" / KIT
    paths = {
        "tech": folder / "lef" / "sg13g2_tech.lef",
        "kit": folder / "lef" / "sg13g2_stdcell.lef",
        "tracks": folder / "make_tracks.tcl",
    }
    for what, path in paths.items():
        if not path.is_file():
            raise PinAccessError(f"the platform's {what} file {path} does not exist")
    return paths


# LEF reading

def read_lef(path):
    """Sites and macros of a LEF file; anything that does not parse is an error."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"LEF {path} does not exist")
    text = re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))
    if not re.search(r"^\s*END\s+LIBRARY\s*$", text, re.M):
        raise PinAccessError(f"LEF {path} has no END LIBRARY line")

    sites = {}
    for match in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        size = re.search(rf"^\s*SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;", match[2], re.M)
        if size:
            sites[match[1]] = (float(size[1]), float(size[2]))

    macros = {}
    starts = re.findall(r"^\s*MACRO\s+(\S+)\s*$", text, re.M)
    for name in starts:
        body = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                         text, re.M | re.S)
        if not body:
            raise PinAccessError(f"LEF {path}: macro {name} has no END {name}")
        size = re.search(rf"^\s*SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;", body[1], re.M)
        if not size:
            raise PinAccessError(f"LEF {path}: macro {name} has no SIZE")
        pins = {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body[1], re.M | re.S):
            use = re.search(r"^\s*USE\s+(\S+)\s*;", pin[2], re.M)
            if not re.search(r"^\s*RECT\s", pin[2], re.M):
                raise PinAccessError(f"LEF {path}: pin {pin[1]} of {name} has no RECT")
            pins[pin[1]] = use[1] if use else "SIGNAL"
        declared = re.findall(r"^\s*PIN\s+(\S+)\s*$", body[1], re.M)
        if sorted(declared) != sorted(pins):
            raise PinAccessError(f"LEF {path}: a pin of {name} has no END line")
        macros[name] = {"size": (float(size[1]), float(size[2])), "pins": pins}
    if not macros:
        raise PinAccessError(f"LEF {path} holds no macro")
    return sites, macros


def signal_pins(macro):
    return [name for name, use in macro["pins"].items() if use == "SIGNAL"]


# Test block

def block_def(cell, macros, orientation, site, unconnected=()):
    """DEF text of one row: kit cell, the cell under test, kit cell, all abutting."""
    site_width, height = site
    dbu = 1000
    placed = [("left", NEIGHBOURS[0]), ("cell", cell), ("right", NEIGHBOURS[1])]

    components = []
    nets = []
    x = 0.0
    for instance, master in placed:
        components.append(f"- {instance} {master} + PLACED ( {round(x * dbu)} 0 ) {orientation} ;")
        for pin in signal_pins(macros[master]):
            if (instance, pin) not in unconnected:
                nets.append(f"- {instance}_{pin} ( {instance} {pin} ) ;")
        x += macros[master]["size"][0]
    sites = round(x / site_width)

    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN pinaccess_{cell}_{orientation} ;",
        f"UNITS DISTANCE MICRONS {dbu} ;",
        f"DIEAREA ( 0 0 ) ( {round(x * dbu)} {round(height * dbu)} ) ;",
        f"ROW row0 {SITE} 0 0 {orientation} DO {sites} BY 1 STEP {round(site_width * dbu)} 0 ;",
        f"COMPONENTS {len(components)} ;",
        *components,
        "END COMPONENTS",
        f"NETS {len(nets)} ;",
        *nets,
        "END NETS",
        "END DESIGN",
    ]
    return "\n".join(lines) + "\n"


def read_report(path):
    rows = []
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or lines[-1] != "end":
        raise PinAccessError(f"report {path} is missing or cut short")
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 7 or words[0] != "pin" or not words[6].isdigit():
            raise PinAccessError(f"report {path}: cannot read line {line!r}")
        _, instance, master, orient, pin, net, count = words
        if orient not in ORIENT_NAMES:
            raise PinAccessError(f"report {path}: unexpected orientation {orient}")
        orient = ORIENT_NAMES[orient]
        rows.append({"instance": instance, "master": master, "orient": orient, "pin": pin,
                     "net": net, "count": int(count)})
    return rows


def run_block(cell, macros, lefs, orientation, site, paths, folder, openroad="openroad"):
    """Access points of every signal pin in one block, with DRT-0073 pins counted as zero."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pins = sum(len(signal_pins(macros[master])) for master in (cell, *NEIGHBOURS))
    unconnected = set()
    cell_lefs = " ".join(str(Path(path).resolve()) for path in (paths["kit"], *lefs))

    # A pin that stops pin_access is recorded and left unconnected, then the block runs again
    for _ in range(pins + 1):
        definition = folder / "block.def"
        report = folder / "report.txt"
        log = folder / "openroad.log"
        definition.write_text(block_def(cell, macros, orientation, site, unconnected))
        report.unlink(missing_ok=True)
        environment = dict(os.environ, TECH_LEF=str(paths["tech"]), CELL_LEFS=cell_lefs,
                           BLOCK_DEF=str(definition), TRACKS=str(paths["tracks"]), REPORT=str(report))
        try:
            result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(TCL)], cwd=folder,
                                    env=environment, capture_output=True, text=True)
        except FileNotFoundError:
            raise PinAccessError(f"{openroad} is not on PATH") from None
        log.write_text(result.stdout + result.stderr)

        if result.returncode == 0:
            rows = read_report(report)
            break
        missing = {(instance, pin) for instance, pin, _ in NO_ACCESS.findall(result.stdout + result.stderr)}
        if result.returncode != 3 or not missing or missing & unconnected:
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise PinAccessError(f"{cell} {orientation}: openroad failed (exit {result.returncode}), "
                                 f"see {log}:\n{tail}")
        progress(f"{cell} {orientation}: no access point for "
                 f"{', '.join(f'{i}/{p}' for i, p in sorted(missing))}; running again without them")
        unconnected |= missing
    else:
        raise PinAccessError(f"{cell} {orientation}: pin_access still failed after {pins + 1} runs")

    # Every signal pin must be on a net, or be one that stopped pin_access
    for row in rows:
        key = (row["instance"], row["pin"])
        if key in unconnected:
            if row["count"]:
                raise PinAccessError(f"{cell} {orientation}: {key[0]}/{key[1]} stopped pin_access "
                                     f"but shows {row['count']} access points")
            row["net"] = "none (DRT-0073)"
        elif row["net"] == "-":
            raise PinAccessError(f"{cell} {orientation}: {key[0]}/{key[1]} is on no net")
    expected = {(instance, pin) for instance, master in (("left", NEIGHBOURS[0]), ("cell", cell),
                                                         ("right", NEIGHBOURS[1]))
                for pin in signal_pins(macros[master])}
    found = {(row["instance"], row["pin"]) for row in rows}
    if found != expected:
        raise PinAccessError(f"{cell} {orientation}: report pins {sorted(found)} differ from {sorted(expected)}")
    return rows


# Judgement

def least(rows):
    """Least access points of each master and orientation, with the pin that has them."""
    result = {}
    for row in rows:
        key = (row["master"], row["orient"])
        if key not in result or row["count"] < result[key][0]:
            result[key] = (row["count"], row["pin"])
    return result


def failures(rows, cells):
    return [row for row in rows if row["master"] in cells and row["count"] < LEAST]


def table(rows):
    lines = ["  instance  master            orient  pin    access points"]
    for row in rows:
        lines.append(f"  {row['instance']:<9} {row['master']:<17} {row['orient']:<7} {row['pin']:<6} {row['count']}")
    return "\n".join(lines)


def check(lefs, out=DEFAULT_OUT, openroad="openroad"):
    paths = platform()
    lefs = [Path(path) for path in lefs]
    if not lefs:
        raise PinAccessError("no LEF given")
    sites, macros = read_lef(paths["kit"])
    if SITE not in sites:
        raise PinAccessError(f"the kit LEF defines no site {SITE}")
    for neighbour in NEIGHBOURS:
        if neighbour not in macros:
            raise PinAccessError(f"the kit LEF has no macro {neighbour}")
    cells = []
    for path in lefs:
        _, own = read_lef(path)
        for name, macro in own.items():
            if name in macros:
                raise PinAccessError(f"macro {name} of {path} is already defined")
            if not signal_pins(macro):
                raise PinAccessError(f"LEF {path}: macro {name} has no signal pin")
        macros.update(own)
        cells.extend(own)

    rows = []
    lines = []
    for cell in cells:
        for orientation in ORIENTATIONS:
            progress(f"placing {cell} in {orientation} between {NEIGHBOURS[0]} and {NEIGHBOURS[1]}")
            block = run_block(cell, macros, lefs, orientation, sites[SITE], paths,
                              Path(out) / f"{cell}_{orientation}", openroad)
            rows.extend(block)
            lines.append(f"{cell} in {orientation}")
            lines.append(table(block))
            print(lines[-2] + "\n" + lines[-1], flush=True)

    summary = ["least access points per pin", "  master            orient  least  pin"]
    for (master, orient), (count, pin) in sorted(least(rows).items()):
        summary.append(f"  {master:<17} {orient:<7} {count:<6} {pin}")
    bad = failures(rows, cells)
    verdict = "PASS" if not bad else "FAIL: " + ", ".join(
        f"{row['master']} {row['orient']} {row['pin']}" for row in bad) + " without access"
    text = "\n".join(lines + summary + [f"pinaccess {verdict}"]) + "\n"
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "summary.txt").write_text(text)
    print("\n".join(summary + [f"pinaccess {verdict}"]), flush=True)
    return rows, bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check router pin access of cells placed between kit cells.")
    parser.add_argument("lef", nargs="+", help="LEF files of the cells to check")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--openroad", default=os.environ.get("OPENROAD_EXE", "openroad"))
    args = parser.parse_args(argv)
    try:
        _, bad = check(args.lef, args.out, args.openroad)
    except PinAccessError as error:
        print(f"pinaccess: error: {error}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
