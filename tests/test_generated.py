# =============================================================================
# test_generated.py -- committed generated files match their generators
# =============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cdac_netlist_is_current():
    spec = importlib.util.spec_from_file_location("gen_cdac", ROOT / "tools" / "gen_cdac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "circuits" / "hilweigh_cdac.sp").read_text() == generator.netlist()
