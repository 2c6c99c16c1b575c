# =============================================================================
# test_logic.py - Icarus bench and d_cosim smoke deck of the logic
# =============================================================================
import os
import re
import subprocess

from helpers import ROOT, read_figures, require_tool

LIBRARY = ROOT / "build" / "logic" / "willow_logic.so"
SMOKE_DECK = "tests/cases/dcosim_smoke.sp"
SMOKE_FIGURES = (
    "trim_code",
    "cal_periods",
    "chg_error_ns",
    "flip_error_ns",
    "done_end",
    "sen_end",
    "smoke_failures",
)


# -----------------------------------------------------------------------------
# Icarus bench
# -----------------------------------------------------------------------------
def test_icarus_bench(tmp_path):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = tmp_path / "tb_cal_logic.vvp"

    compile_run = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image),
         "tests/logic/tb_cal_logic.sv", "rtl/cal_logic.sv"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    run = subprocess.run([vvp, "-n", str(image)], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    lines = run.stdout.strip().splitlines()
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1]) if lines else None
    assert summary, "bench printed no summary line\n" + run.stdout + run.stderr
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, run.stdout
    assert passed > 0, run.stdout
    assert run.returncode == 0, run.stdout + run.stderr


# -----------------------------------------------------------------------------
# d_cosim smoke deck
# -----------------------------------------------------------------------------
def test_dcosim_smoke():
    make = require_tool("make")
    ngspice = require_tool("ngspice")
    require_tool("verilator")

    build = subprocess.run([make, "-f", "rtl/logic.mk", "logic"], cwd=ROOT,
                           capture_output=True, text=True, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"

    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    run = subprocess.run([ngspice, "-b", SMOKE_DECK], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert "failed to load" not in output, output[-4000:]
    assert not re.search(r"^\s*Error", output, re.MULTILINE), output[-4000:]

    figures = read_figures(run.stdout)
    missing = [name for name in SMOKE_FIGURES if name not in figures]
    assert not missing, f"figures not printed: {missing}\n" + output[-4000:]

    # DEC answers fast below 346, so the search must end on 345
    assert figures["trim_code"] == 345
    assert 0 < figures["cal_periods"] <= 96
    assert abs(figures["chg_error_ns"]) < 10
    assert abs(figures["flip_error_ns"]) < 10
    assert figures["done_end"] > 0.6
    assert figures["sen_end"] < 0.6
    assert figures["smoke_failures"] == 0
    assert run.returncode == 0, output[-4000:]
