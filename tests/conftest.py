# Shared test helpers

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from weft import xschem

ROOT = Path(__file__).parent.parent


def load_bench(name):
    """A sizing bench script of benches/sizing as a module."""
    path = ROOT / "benches/sizing" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def exported_netlist_path(tmp_path_factory):
    """The P-DICE netlist exported from its schematic."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    out = tmp_path_factory.mktemp("exported")
    print("exporting weft_pdice_lat_1")
    return Path(xschem.export(ROOT / "cells/weft_pdice_lat_1/weft_pdice_lat_1.sch", out))


@pytest.fixture(scope="session")
def exported_netlist(exported_netlist_path):
    return exported_netlist_path.read_text()


def extract(project, cell):
    """A cell as signoff extract writes it, built in a scratch project from its schematic and layout script."""
    for tool in ("xschem", "klayout", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for folder in ("signoff", "build/gds", "build/netlist"):
        (project / folder).mkdir(parents=True, exist_ok=True)
    for name in ("weft.toml", "weft.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    print(f"exporting and drawing {cell}")
    xschem.export(ROOT / "cells" / cell / f"{cell}.sch", project / "build/netlist")
    env = dict(os.environ, PYTHONPATH=str(ROOT),
               KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    gds = project / "build/gds" / f"{cell}.gds"
    drawn = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "cells" / cell / f"{cell}_layout.py"), "-rd", f"out={gds}"],
                           env=env, capture_output=True, text=True)
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout[-2000:] + drawn.stderr[-2000:]
    extracted = subprocess.run(["signoff", "extract", "signoff/weft.toml", cell], cwd=project, capture_output=True, text=True)
    netlist = project / "build/extracted" / f"{cell}.spice"
    assert extracted.returncode == 0 and netlist.is_file(), extracted.stdout[-2000:] + extracted.stderr[-2000:]
    return netlist


@pytest.fixture(scope="session")
def extracted_mux(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("extract"), "weft_ckmux2_2")


@pytest.fixture(scope="session")
def extracted_pdice(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("extract"), "weft_pdice_lat_1")
