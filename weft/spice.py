# ngspice runner

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MAX_POINTS = 200_000


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25),
    "slow": Corner("slow", "ss", 1.08, 125),
    "sf": Corner("sf", "sf", 1.08, 125),
    "fs": Corner("fs", "fs", 1.08, 125),
    "cold": Corner("cold", "tt", 1.20, -40),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
MEASURE_FAILED = (
    re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.I),
    re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I),
    re.compile(r"^\s*(\w+)\s*=\s*failed\s*$", re.I),
)
ERROR = re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small")
TRAN = re.compile(r"^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?(?:[ \t]+(\S+))?", re.I | re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SpiceError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def seconds(word):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?", word.lower())
    if not found:
        raise SpiceError(f"cannot read the time {word!r} of the .tran line")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def least_points(body):
    """The number of time points that the .tran lines ask for at least, from stop time and maximum step."""
    total = 0
    for step, stop, _, largest in TRAN.findall(body):
        total += math.ceil(seconds(stop) / seconds(largest or step) - 1e-6)
    return total


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root, KIT).is_dir():
        raise SpiceError(f"no {KIT} kit under PDK_ROOT ({root or 'unset'})")
    return Path(root, KIT)


def header(title, corner, netlists, seed=1, mismatch=False):
    section = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    lines = [
        f"* {title} at {corner.name}" + (f", mismatch seed {seed}" if mismatch else ""),
        f'.lib "{kit_root() / MODELS}" {section}',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f'.include "{Path(os.path.expandvars(str(path))).resolve()}"' for path in netlists]
    lines.append(f".options num_threads=1 seed={int(seed)}")
    return lines


def deck_body(deck):
    lines = Path(deck).read_text().split("\n")
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    for line in body:
        if re.match(r"\s*\.(lib|temp)\b", line, re.I):
            raise SpiceError(f"{deck}: '{line.strip()}' belongs to the corner, not the deck")
    return title.lstrip("* ").strip() or Path(deck).stem, body


def wave_control(waves):
    return [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata waves.txt {' '.join(waves)}", "quit", ".endc"]


def failed_measures(text):
    names = set()
    for line in text.split("\n"):
        for pattern in MEASURE_FAILED:
            if found := pattern.match(line):
                names.add(found[1].lower())
    return names


def figures(text):
    """Every 'name = value' line, name in lower case, value as printed."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match[3].strip() != "bytes.":
            found[match[1].lower()] = match[2]
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def errors(text, failed):
    """ngspice's error lines, less those of measures that failed."""
    kept = []
    for line in text.split("\n"):
        if not ERROR.search(line):
            continue
        found = MEASURE_FAILED[0].match(line)
        if found and found[1].lower() in failed:
            continue
        kept.append(line.strip())
    return kept


@dataclasses.dataclass
class Finished:
    returncode: int
    stdout: str
    stderr: str
    cpu_seconds: float


def ngspice(folder, environment):
    """Run ngspice on run.sp in the folder, with the CPU time of its process.

    The process is reaped with wait4, which gives its own resource usage;
    its output goes to files first, so no pipe can fill while it runs.
    """
    out, err = folder / "ngspice.out", folder / "ngspice.err"
    try:
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=stdout, stderr=stderr)
            _, status, resources = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed or not on PATH") from None
    finished = Finished(process.returncode, out.read_text(errors="replace"), err.read_text(errors="replace"),
                        resources.ru_utime + resources.ru_stime)
    out.unlink()
    err.unlink()
    return finished


def run(deck, corner, netlists, folder, required=(), waves=(), max_points=MAX_POINTS, announce=True, seed=1, mismatch=False,
        usage=None):
    """Run a deck at a corner in its own folder. Returns {figure: value} for every figure printed as a number.

    mismatch takes the kit's mismatch models, whose draws follow the seed.
    A dict given as usage receives the CPU seconds of the ngspice process.
    """
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise SpiceError(f"unknown corner {corner}; known are {', '.join(CORNERS)}")
        corner = CORNERS[corner]
    required = [name.lower() for name in required]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "run.log", "waves.txt"):
        (folder / name).unlink(missing_ok=True)

    # Write the deck with the corner's header
    title, body = deck_body(deck)
    points = least_points("\n".join(body))
    if points == 0:
        raise SpiceError(f"{deck} has no .tran line")
    if points > max_points:
        raise SpiceError(f"{deck} asks for at least {points} time points, more than the limit of {max_points}")
    text = header(title, corner, netlists, seed, mismatch) + body + (wave_control(waves) if waves else []) + [".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    shutil.copyfile(kit_root() / SPICEINIT, folder / ".spiceinit")

    # Run ngspice
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent), SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    if announce:
        progress(f"ngspice: {deck} at {corner.name} in {folder}")
    done = ngspice(folder, environment)
    if usage is not None:
        usage["cpu_seconds"] = done.cpu_seconds
    (folder / "run.log").write_text(done.stdout + done.stderr)

    # Judge the run
    log = f"see {folder / 'run.log'}"
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with status {done.returncode}; {log}")
    everything = done.stdout + "\n" + done.stderr
    failed = failed_measures(everything)
    if broken := [name for name in required if name in failed]:
        raise SpiceError(f"measure {', '.join(broken)} failed; {log}")
    if trouble := errors(everything, failed):
        raise SpiceError(f"ngspice: {trouble[0]}; {log}")
    rows = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", done.stdout)
    if not rows:
        raise SpiceError(f"ngspice ran no analysis; {log}")
    if max(map(int, rows)) > max_points:
        raise SpiceError(f"ngspice took {max(map(int, rows))} time points, more than the limit of {max_points}; {log}")

    # Read the figures
    printed = figures(done.stdout)
    values = {}
    for name, word in printed.items():
        if name in failed:
            continue
        value = number(word)
        if value is None:
            raise SpiceError(f"figure {name} is not a number: {word}; {log}")
        values[name] = value
    if missing := [name for name in required if name not in values]:
        raise SpiceError(f"figure {', '.join(missing)} not printed; {log}")
    return values


def read_waves(folder):
    """The columns that wrdata wrote, by vector name."""
    path = Path(folder) / "waves.txt"
    if not path.is_file():
        raise SpiceError(f"no waveforms in {folder}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SpiceError(f"{path}: a row with {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.spice", description="Run an ngspice deck at a corner and print its figures.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--netlist", action="append", default=[], help="a netlist to include; may be repeated")
    parser.add_argument("--run", required=True, help="the run folder, one for each run")
    parser.add_argument("--require", default="", help="comma-separated figures that must be printed")
    args = parser.parse_args(argv)
    try:
        values = run(args.deck, args.corner, args.netlist, args.run, [name for name in args.require.split(",") if name])
    except SpiceError as error:
        print(f"weft.spice: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
