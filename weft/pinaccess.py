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
TARGET_SECONDS = 3.0
AGREEMENT_SECONDS = 1.0
TCL = Path(__file__).with_name("pinaccess.tcl")
DEFAULT_OUT = Path("build/pinaccess")

# OpenDB names of the DEF orientations
ORIENT_NAMES = {"R0": "N", "MX": "FS"}

NUMBER = r"(-?\d+(?:\.\d+)?)"
NO_ACCESS = re.compile(r"DRT-0073\]\s+No access point for (\S+)/(\S+)\s+\((\S+)\)")
DRT_TIME = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d), elapsed time = ")
STAT = re.compile(r"pinaccess: stat (before|after) (.*)")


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

def placement(cell):
    """Instances of a block from left to right; without a cell, the two kit cells abut."""
    if cell is None:
        return [("left", NEIGHBOURS[0]), ("right", NEIGHBOURS[1])]
    return [("left", NEIGHBOURS[0]), ("cell", cell), ("right", NEIGHBOURS[1])]


def block_name(cell, orientation):
    return f"{cell or 'kit'}_{orientation}"


def block_def(cell, macros, orientation, site, unconnected=()):
    """DEF text of one row: kit cell, the cell under test if any, kit cell, all abutting."""
    site_width, height = site
    dbu = 1000
    placed = placement(cell)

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
        f"DESIGN pinaccess_{block_name(cell, orientation)} ;",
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


# CPU time of pin_access

def log_seconds(text):
    """Whole CPU seconds of the one pin-access run in an OpenROAD log (DRT-0267 after DRT-0166)."""
    lines = text.splitlines()
    done = [index for index, line in enumerate(lines) if "DRT-0166]" in line]
    if len(done) != 1:
        raise PinAccessError(f"the log holds {len(done)} pin-access runs (DRT-0166) instead of one")
    following = lines[done[0] + 1] if done[0] + 1 < len(lines) else ""
    match = DRT_TIME.match(following)
    if not match:
        raise PinAccessError(f"no readable DRT-0267 cpu time after DRT-0166: {following!r}")
    hours, minutes, seconds = (int(group) for group in match.groups())
    if minutes > 59 or seconds > 59:
        raise PinAccessError(f"cannot read the DRT-0267 cpu time in {following!r}")
    return hours * 3600 + minutes * 60 + seconds


def stat_ticks(line):
    """User plus system CPU ticks of a /proc/<pid>/stat line (fields 14 and 15)."""
    # Split after the last parenthesis, because the command name (field 2) may hold spaces
    head, parenthesis, tail = line.rpartition(")")
    fields = tail.split()
    if not parenthesis or not re.fullmatch(r"\d+ \(.*", head) or len(fields) < 13:
        raise PinAccessError(f"cannot read the stat line {line!r}")
    user, system = fields[11], fields[12]
    if not (user.isdigit() and system.isdigit()):
        raise PinAccessError(f"cannot read the CPU ticks of the stat line {line!r}")
    return int(user) + int(system)


def proc_ticks(text):
    """CPU ticks that pin_access took, from the stat lines that pinaccess.tcl prints around it."""
    found = {"before": [], "after": []}
    for line in text.splitlines():
        match = STAT.fullmatch(line.strip())
        if match:
            found[match[1]].append(match[2])
    for when, lines in found.items():
        if len(lines) != 1:
            raise PinAccessError(f"the log holds {len(lines)} stat lines {when} pin_access instead of one")
    ticks = stat_ticks(found["after"][0]) - stat_ticks(found["before"][0])
    if ticks < 0:
        raise PinAccessError(f"the CPU ticks after pin_access are {-ticks} fewer than before")
    return ticks


def agree(proc_seconds, whole_seconds):
    """Refuse a /proc figure more than the agreement away from the DRT-0267 figure."""
    # DRT-0267 cuts the time down to whole seconds, so it stands for [whole, whole + 1)
    low = whole_seconds - AGREEMENT_SECONDS
    high = whole_seconds + 1 + AGREEMENT_SECONDS
    if not low <= proc_seconds <= high:
        raise PinAccessError(f"pin_access took {proc_seconds:.2f} s by /proc but {whole_seconds} s "
                             f"by DRT-0267, more than {AGREEMENT_SECONDS:g} s apart")


def cpu_time(text, rate):
    """Both CPU figures of pin_access in one log, checked against each other."""
    if not isinstance(rate, int) or rate <= 0:
        raise PinAccessError(f"clock tick rate {rate!r} is not a positive whole number")
    ticks = proc_ticks(text)
    seconds = log_seconds(text)
    agree(ticks / rate, seconds)
    return {"ticks": ticks, "rate": rate, "proc": ticks / rate, "log": seconds}


def run_block(cell, macros, lefs, orientation, site, paths, folder, rate, openroad="openroad"):
    """Access points of every signal pin in one block, with DRT-0073 pins counted as zero,
    and the CPU time of its pin_access."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    placed = placement(cell)
    name = f"{cell or 'kit'} {orientation}"
    pins = sum(len(signal_pins(macros[master])) for _, master in placed)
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
            try:
                time = cpu_time(result.stdout + result.stderr, rate)
            except PinAccessError as error:
                raise PinAccessError(f"{name}: {error}, see {log}") from None
            break
        missing = {(instance, pin) for instance, pin, _ in NO_ACCESS.findall(result.stdout + result.stderr)}
        if result.returncode != 3 or not missing or missing & unconnected:
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise PinAccessError(f"{name}: openroad failed (exit {result.returncode}), "
                                 f"see {log}:\n{tail}")
        progress(f"{name}: no access point for "
                 f"{', '.join(f'{i}/{p}' for i, p in sorted(missing))}; running again without them")
        unconnected |= missing
    else:
        raise PinAccessError(f"{name}: pin_access still failed after {pins + 1} runs")

    # Every signal pin must be on a net, or be one that stopped pin_access
    for row in rows:
        key = (row["instance"], row["pin"])
        if key in unconnected:
            if row["count"]:
                raise PinAccessError(f"{name}: {key[0]}/{key[1]} stopped pin_access "
                                     f"but shows {row['count']} access points")
            row["net"] = "none (DRT-0073)"
        elif row["net"] == "-":
            raise PinAccessError(f"{name}: {key[0]}/{key[1]} is on no net")
    expected = {(instance, pin) for instance, master in placed for pin in signal_pins(macros[master])}
    found = {(row["instance"], row["pin"]) for row in rows}
    if found != expected:
        raise PinAccessError(f"{name}: report pins {sorted(found)} differ from {sorted(expected)}")
    return rows, time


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


# CPU cost of each cell

def own_costs(times):
    """Each cell's pin_access time less that of the kit-only block in the same orientation."""
    kit = {time["orient"]: time for time in times if time["cell"] is None}
    costs = []
    for time in times:
        if time["cell"] is None:
            continue
        base = kit.get(time["orient"])
        if base is None:
            raise PinAccessError(f"no kit-only block in {time['orient']} to compare {time['cell']} with")
        if base["proc"] <= 0:
            raise PinAccessError(f"the kit-only block in {time['orient']} took no CPU time by /proc")
        own = time["proc"] - base["proc"]
        costs.append({"cell": time["cell"], "orient": time["orient"], "block": time, "kit": base,
                      "own": own, "ratio": own / base["proc"]})
    if not costs:
        raise PinAccessError("no cell block was timed")
    return costs


def costliest(costs):
    """The placement with the greatest own cost."""
    return max(costs, key=lambda cost: cost["own"])


def cost_table(costs):
    lines = ["pin_access CPU seconds by /proc/self/stat, with DRT-0267 whole seconds in brackets",
             f"  {'cell':<17} {'orient':<7} {'block':<12} {'kit only':<12} {'own':>7} {'own/kit':>8}"]
    for cost in costs:
        block, kit = (f"{cost[part]['proc']:.2f} [{cost[part]['log']}]" for part in ("block", "kit"))
        lines.append(f"  {cost['cell']:<17} {cost['orient']:<7} {block:<12} {kit:<12} "
                     f"{cost['own']:>7.2f} {cost['ratio']:>8.1f}")
    worst = costliest(costs)
    margin = worst["own"] - TARGET_SECONDS
    lines.append(f"The target is at most {TARGET_SECONDS:g} s of one core per placement for the cell's own cost, "
                 "judged on the /proc figure. It is a benchmark figure, not a pass or fail.")
    lines.append(f"costliest placement: {worst['cell']} in {worst['orient']}, {worst['own']:.2f} s, "
                 f"{abs(margin):.2f} s {'over' if margin > 0 else 'within'} the target")
    return lines


def summary(listing, rows, cells, costs, out):
    """Write and print the least access points, the CPU cost table and the verdict."""
    lines = ["least access points per pin", "  master            orient  least  pin"]
    for (master, orient), (count, pin) in sorted(least(rows).items()):
        lines.append(f"  {master:<17} {orient:<7} {count:<6} {pin}")
    lines.extend(cost_table(costs))
    bad = failures(rows, cells)
    verdict = "PASS" if not bad else "FAIL: " + ", ".join(
        f"{row['master']} {row['orient']} {row['pin']}" for row in bad) + " without access"
    lines.append(f"pinaccess {verdict}")
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "summary.txt").write_text("\n".join(listing + lines) + "\n")
    print("\n".join(lines), flush=True)
    return bad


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
    rate = os.sysconf("SC_CLK_TCK")

    # Time the two kit cells alone first, then every cell between them
    rows = []
    times = []
    listing = []
    for cell in [None, *cells]:
        for orientation in ORIENTATIONS:
            if cell is None:
                title = f"{NEIGHBOURS[0]} and {NEIGHBOURS[1]} alone in {orientation}"
                progress(f"placing {title}")
            else:
                title = f"{cell} in {orientation}"
                progress(f"placing {title} between {NEIGHBOURS[0]} and {NEIGHBOURS[1]}")
            block, time = run_block(cell, macros, lefs, orientation, sites[SITE], paths,
                                    Path(out) / block_name(cell, orientation), rate, openroad)
            progress(f"{cell or 'kit'} {orientation}: pin_access cpu ticks {time['ticks']} at {rate} per second "
                     f"({time['proc']:.2f} s), DRT-0267 cpu time {time['log']} s")
            times.append({"cell": cell, "orient": orientation, **time})
            if cell is not None:
                rows.extend(block)
            listing.append(title)
            listing.append(table(block))
            print(listing[-2] + "\n" + listing[-1], flush=True)

    bad = summary(listing, rows, cells, own_costs(times), out)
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
