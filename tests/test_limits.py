# No limits in seconds

import ast
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FOLDERS = ("weft", "benches", "tests", "block", "cells")
TIMERS = {"alarm", "setitimer"}


def seconds_limits(source, name="<text>"):
    """Lines of source that call with a timeout argument or arm a signal timer."""
    tree = ast.parse(source, filename=name)
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and any(keyword.arg == "timeout" for keyword in node.keywords):
            found.append((node.lineno, "timeout argument"))
        elif (isinstance(node, ast.Attribute) and node.attr in TIMERS
              and isinstance(node.value, ast.Name) and node.value.id == "signal"):
            found.append((node.lineno, f"signal.{node.attr}"))
        elif isinstance(node, ast.ImportFrom) and node.module == "signal":
            found += [(node.lineno, f"signal.{alias.name}") for alias in node.names if alias.name in TIMERS]
    return sorted(found)


def scan(root, folders=FOLDERS):
    """Every seconds limit in the Python files under the folders, as file:line texts."""
    found = []
    for folder in folders:
        sources = sorted((root / folder).rglob("*.py"))
        if not sources:
            raise FileNotFoundError(f"no Python source under {root / folder}")
        for path in sources:
            name = str(path.relative_to(root))
            print("scanning", name)
            found += [f"{name}:{line}: {what}" for line, what in seconds_limits(path.read_bytes(), name)]
    return found


# Project sources

def test_no_seconds_limit_in_project_sources():
    found = scan(REPO)
    assert not found, "limits in seconds:\n" + "\n".join(found)


# The scanner itself

@pytest.mark.parametrize("source, expected", [
    ("import subprocess\nsubprocess.run(['ngspice'],\n               timeout=600)\n", [(2, "timeout argument")]),
    ("import signal\n\nsignal.alarm(30)\n", [(3, "signal.alarm")]),
    ("from signal import setitimer\n", [(1, "signal.setitimer")]),
    ("import subprocess\n# subprocess.run(['ngspice'], timeout=600)\n", []),
    ("message = 'subprocess.run(command, timeout=600) and signal.alarm(30)'\n", []),
    ("def run(count, timeout_runs=3):\n    return count\nrun(4, timeout_runs=2)\n", []),
], ids=["call", "alarm", "imported-timer", "comment", "string", "other-keyword"])
def test_scanner_finds_only_code(source, expected):
    found = seconds_limits(source)
    print(repr(source), "->", found)
    assert found == expected


def test_scanner_refuses_garbled_source():
    with pytest.raises(SyntaxError):
        seconds_limits("def run(:\n    subprocess.run(command, timeout=600\n", "garbled.py")


def test_scan_names_a_garbled_file(tmp_path):
    (tmp_path / "weft").mkdir()
    (tmp_path / "weft" / "good.py").write_text("import subprocess\n")
    (tmp_path / "weft" / "garbled.py").write_text("def run(:\n")
    with pytest.raises(SyntaxError, match="garbled.py"):
        scan(tmp_path, ["weft"])


def test_scan_names_file_and_line(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.py").write_text("import subprocess\n\nsubprocess.run(['x'], timeout=5)\n")
    assert scan(tmp_path, ["benches"]) == ["benches/bench.py:3: timeout argument"]


def test_scan_refuses_an_empty_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(FileNotFoundError, match="cells"):
        scan(tmp_path, ["cells"])
