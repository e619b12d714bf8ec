# Pending list against the plan
#
# Parts of the plan that are not built yet are rows with the prefix "weft-plan:".
# signoff judges keys that start with the configuration's name and leaves other
# keys to the project, so these rows are checked here.

import argparse
import re
import sys
import tomllib
from pathlib import Path

PREFIX = "weft-plan"

PLAN_CELLS = (
    "weft_pdice_lat_1", "weft_dice_lat_1", "weft_icgtp_2", "weft_ckmux2_2",
    "weft_cgdice_lat_1", "weft_dlhq_2", "weft_dlhq_4", "weft_icgtp_4",
    "weft_icgdice_1", "weft_ckmux2_4", "weft_spdice_lat_1",
)
PLAN_FAULTS = (
    "swap_d_ck", "delete_cce_unrecovered", "delete_cce_disagreements",
    "swap_clk_e_icgtp_2", "swap_clk_e_icgtp_4", "swap_clk_e_icgdice_1",
    "cut_select_ckmux2_2", "cut_select_ckmux2_4",
)
PLAN_BENCHES = (
    "glitch_icgtp_2", "glitch_icgtp_4", "glitch_icgdice_1",
    "skew_ckmux2_2", "skew_ckmux2_4",
    "snu_pdice_lat_1", "snu_dice_lat_1", "snu_cgdice_lat_1", "snu_icgdice_1",
    "dnu_pdice", "mnu_pdice", "qcrit_pdice",
    "sizing-contention", "sizing-write", "sizing-stability",
)
# Study name and what shows that it is built: a make target, or a file or folder
PLAN_STUDIES = {
    "characterise": ("make", "liberty"),
    "verilog-specify": ("file", "weft/verilog.py"),
    "register-bank": ("make", "block"),
    "shuttle-drc": ("make", "shuttle-drc"),
    "kit-comparison": ("make", "report"),
    "datasheets": ("file", "doc/datasheets"),
    "upset-model": ("file", "weft/upset/model.py"),
    "upset": ("make", "upset"),
    "upset-corners": ("make", "upset-corners"),
    "dnu-sweep": ("make", "dnu-sweep"),
    "tnu-sweep": ("make", "tnu-sweep"),
    "qnu-sweep": ("make", "qnu-sweep"),
    "cce-search": ("make", "cce-search"),
    "spacing": ("file", "weft/upset/spacing.py"),
    "mnu-all-corners": ("make", "mnu-all-corners"),
    "monte-carlo-qcrit": ("make", "monte-carlo-qcrit"),
}
# Benches that sign-off does not run; each is built when its file exists
OWN_BENCHES = {
    "sizing-contention": "benches/sizing/contention.py",
    "sizing-write": "benches/sizing/write.py",
    "sizing-stability": "benches/sizing/stability.py",
}

PLANNED = ("cell", "bench", "fault", "study")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path):
    """Rows of a pending list as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match or len(match[2].strip()) < 3:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        key, reason = match[1], match[2].strip()
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def make_targets(makefile):
    """Targets that a Makefile defines."""
    makefile = Path(makefile)
    if not makefile.is_file():
        raise PendingError(f"missing {makefile}")
    return set(re.findall(r"(?m)^([A-Za-z][\w.-]*)\s*:(?!=)", makefile.read_text()))


def built(config, makefile, root):
    """What the project has built: cells, benches, faults and studies."""
    config = Path(config)
    if not config.is_file():
        raise PendingError(f"missing {config}")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"cannot read {config}: {error}") from None
    cells = set(settings.get("library", {}).get("cells", []))
    cells |= {entry["name"] for entry in settings.get("cell", []) if "name" in entry}
    benches = {entry["name"] for entry in settings.get("bench", [])}
    benches |= {name for name, path in OWN_BENCHES.items() if Path(root, path).exists()}
    faults = {entry.get("name", "") for entry in settings.get("fault", [])}
    targets = make_targets(makefile)
    studies = set()
    for study, (kind, name) in PLAN_STUDIES.items():
        if kind == "make" and name in targets or kind == "file" and Path(root, name).exists():
            studies.add(study)
    return cells, benches, faults, studies


def problems(rows, cells, benches, faults, studies):
    """Rows that should be in the list and are not, rows that should go, and rows of no planned item."""
    expected = {}
    for cell in PLAN_CELLS:
        expected[f"{PREFIX}:cell:{cell}"] = cell not in cells
    for bench in PLAN_BENCHES:
        expected[f"{PREFIX}:bench:{bench}"] = bench not in benches
    for fault in PLAN_FAULTS:
        expected[f"{PREFIX}:fault:{fault}"] = fault not in faults
    for study in PLAN_STUDIES:
        expected[f"{PREFIX}:study:{study}"] = study not in studies

    found = []
    for key, needed in expected.items():
        if needed and key not in rows:
            found.append(f"{key} is not built and has no row")
        if not needed and key in rows:
            found.append(f"{key} is built, so its row must go")

    # Refuse planned rows of items the plan does not hold
    planned = tuple(f"{PREFIX}:{kind}:" for kind in PLANNED)
    for key in rows:
        if key.startswith(planned) and key not in expected:
            found.append(f"{key} names no item of the plan")
    return found + stale_reasons(rows, cells)


def stale_reasons(rows, cells):
    """Rows whose reason says that a built cell is not built yet, or that the row waits for it."""
    found = []
    for key, reason in rows.items():
        for cell in sorted(cells):
            subject = rf"(?<!of )(?<!for )(?<!with )\b{cell}\b"
            if re.search(rf"{subject}(?: and its [^.;]*)?,? (?:is |are )?not built", reason) or re.search(rf"\bcomes with {cell}\b", reason):
                found.append(f"{key} says that {cell} is not built, but it is; say what the row still waits for")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.pending",
                                     description="Check the pending list against the plan.")
    parser.add_argument("pending", nargs="?", default="signoff/pending")
    parser.add_argument("--config", default="signoff/weft.toml")
    parser.add_argument("--makefile", default="Makefile")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        rows = read(args.pending)
        found = problems(rows, *built(args.config, args.makefile, args.root))
    except PendingError as error:
        print(f"weft.pending: error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"weft.pending: {line}", file=sys.stderr)
    if found:
        return 1
    print(f"{args.pending}: {len(rows)} rows, every planned item that is not built is listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
