# No limits in seconds

import ast
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FOLDERS = ("weft", "benches", "tests", "block", "cells")
TIMERS = {"alarm", "setitimer"}
# Calls whose positional argument at this index is a timeout in seconds:
# Popen.wait(timeout), Event.wait(timeout), Popen.communicate(input, timeout),
# Future.result(timeout), Queue.get(block, timeout),
# asyncio.wait_for(task, timeout) and as_completed(futures, timeout)
POSITIONAL = {"wait": 0, "communicate": 1, "result": 0, "get": 1, "wait_for": 1, "as_completed": 1}


def seconds_limits(source, name="<text>"):
    """Lines of source that call with a timeout argument or arm a signal timer."""
    tree = ast.parse(source, filename=name)
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and any(keyword.arg == "timeout" for keyword in node.keywords):
            found.append((node.lineno, "timeout argument"))
        elif isinstance(node, ast.Call) and any(
                keyword.arg is None and isinstance(keyword.value, ast.Dict)
                and any(isinstance(key, ast.Constant) and key.value == "timeout" for key in keyword.value.keys)
                for keyword in node.keywords):
            found.append((node.lineno, "timeout argument"))
        elif (isinstance(node, ast.Call) and called_name(node) in POSITIONAL
              and len(node.args) > POSITIONAL[called_name(node)]
              and not (called_name(node) == "get" and not is_queue_get(node))):
            found.append((node.lineno, f"positional timeout of {called_name(node)}"))
        elif (isinstance(node, ast.Attribute) and node.attr in TIMERS
              and isinstance(node.value, ast.Name) and node.value.id == "signal"):
            found.append((node.lineno, f"signal.{node.attr}"))
        elif isinstance(node, ast.ImportFrom) and node.module == "signal":
            found += [(node.lineno, f"signal.{alias.name}") for alias in node.names if alias.name in TIMERS]
    return sorted(found)


def called_name(node):
    if isinstance(node.func, ast.Attribute):
        return node.func.attr
    if isinstance(node.func, ast.Name):
        return node.func.id
    return None


def is_queue_get(node):
    """Queue.get(block, timeout): dict.get(key, default) has the same shape,
    so only a get whose first argument is a literal True or False counts."""
    return isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, bool)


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
    ("import subprocess\nsubprocess.run(['x'], **{'timeout': 5})\n", [(2, "timeout argument")]),
    ("import subprocess\np = subprocess.Popen(['x'])\np.wait(5)\n", [(3, "positional timeout of wait")]),
    ("import subprocess\np = subprocess.Popen(['x'])\np.wait()\n", []),
    ("p.communicate(None, 5)\n", [(1, "positional timeout of communicate")]),
    ("p.communicate(b'text')\n", []),
    ("future.result(30)\n", [(1, "positional timeout of result")]),
    ("future.result()\n", []),
    ("queue.get(True, 5)\n", [(1, "positional timeout of get")]),
    ("table.get('key', 5)\n", []),
    ("import asyncio\nasyncio.wait_for(task, 5)\n", [(2, "positional timeout of wait_for")]),
    ("from concurrent.futures import as_completed\nas_completed(futures, 60)\n",
     [(2, "positional timeout of as_completed")]),
    ("from concurrent.futures import as_completed\nas_completed(futures)\n", []),
], ids=["call", "alarm", "imported-timer", "comment", "string", "other-keyword", "keyword-dict",
        "wait-positional", "wait-bare", "communicate-positional", "communicate-input", "result-positional",
        "result-bare", "queue-get", "dict-get", "wait-for", "as-completed", "as-completed-bare"])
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
