# =============================================================================
# test_generated.py - committed generated files match their generators
# =============================================================================
import subprocess
import sys

from helpers import ROOT


def test_cap_array_netlist(tmp_path):
    output = tmp_path / "cap_array.spice"
    subprocess.run([sys.executable, "scripts/cap_array.py", str(output)],
                   cwd=ROOT, check=True)
    committed = (ROOT / "spice" / "cap_array.spice").read_text()
    assert output.read_text() == committed
    assert committed.count("cap_cmim") == 511
    assert " m=1" in committed and " m=2" not in committed
