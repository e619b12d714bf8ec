# Shared test helpers

import importlib.util
import shutil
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
