# Shared test helpers

import importlib.util
from pathlib import Path

ROOT = Path(__file__).parent.parent


def load_bench(name):
    """A sizing bench script of benches/sizing as a module."""
    path = ROOT / "benches/sizing" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
