# =============================================================================
# test_generated.py  Committed generator outputs match their generators
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_capfb  # noqa: E402


def test_capacitor_array_netlist_is_current():
    committed = (ROOT / "cells" / "sasexg_capfb.spice").read_text()
    assert committed == gen_capfb.netlist(), "run tools/gen_capfb.py cells/sasexg_capfb.spice"
