# =============================================================================
# test_generated.py - committed generated files match their generators
# =============================================================================
import subprocess
import sys

import pytest

from helpers import ROOT


def test_cap_array_netlist(tmp_path):
    output = tmp_path / "cap_array.spice"
    subprocess.run([sys.executable, "scripts/cap_array.py", str(output)],
                   cwd=ROOT, check=True)
    committed = (ROOT / "spice" / "cap_array.spice").read_text()
    assert output.read_text() == committed
    assert committed.count("cap_cmim") == 511
    assert " m=1" in committed and " m=2" not in committed


@pytest.mark.parametrize("script, cells", [
    ("bias_schematics.py", ("ptat_ref", "bias_divider")),
    ("tdc_schematic.py", ("tdc",)),
    ("comparator_schematic.py", ("comparator",)),
])
def test_typed_out_schematics(tmp_path, script, cells):
    subprocess.run([sys.executable, script, str(tmp_path)], cwd=ROOT / "scripts",
                   check=True)
    for cell in cells:
        built = (tmp_path / f"{cell}.sch").read_text()
        committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
        assert built == committed, f"{cell}.sch differs from its generator"
