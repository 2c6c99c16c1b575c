# =============================================================================
# test_guard.py - PSP103 guard against unguarded ngspice runs
# =============================================================================
import os
import pathlib
import subprocess

import pytest

from helpers import ROOT, read_figures, require_tool

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
GUARD = ROOT / "build" / "simulator" / "psp_guard.osdi"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELLS = [
    PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
    ROOT / "tests" / "cases" / "guard_core.spice",
]


def run_oscillator(folder, osdi, t_max, t_stop, chgtol=None):
    ngspice = require_tool("ngspice")
    for path in [GUARD, *CELLS]:
        assert path.exists(), f"{path} is missing; run make first"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in osdi))
    header = [
        "guard_osc - oscillator core on the fast range",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        *[f".include {path}" for path in CELLS],
        ".option method=gear reltol=1e-4"
        + (f" chgtol={chgtol}" if chgtol else ""),
        f".param t_max = {t_max}",
        f".param t_stop = {t_stop}",
        f".include {ROOT / 'tests' / 'cases' / 'guard_osc.sp'}",
    ]
    deck = folder / "run.sp"
    deck.write_text("\n".join(header) + "\n.end\n")
    return subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                          capture_output=True, text=True, timeout=600)


KIT = [OSDI / name for name in KIT_OSDI]


def period_of(run):
    text = run.stdout + run.stderr
    assert run.returncode == 0, text[-3000:]
    assert "Timestep too small" not in text
    period = read_figures(run.stdout)["period_us"]
    assert 2.0 < period < 3.5
    return period


def test_guard_leaves_converged_period_unchanged(tmp_path):
    # chgtol=1e-17 with a 10 ns step is a set-up that finishes without the
    # guard on this deck
    plain = run_oscillator(tmp_path / "plain", KIT, "10n", "30u", "1e-17")
    guarded = run_oscillator(tmp_path / "guarded", KIT + [GUARD], "10n", "30u",
                             "1e-17")
    assert period_of(guarded) == pytest.approx(period_of(plain), rel=5e-4)


def test_guarded_period_does_not_depend_on_the_step(tmp_path):
    coarse = run_oscillator(tmp_path / "coarse", KIT + [GUARD], "1u", "30u",
                            "1e-15")
    fine = run_oscillator(tmp_path / "fine", KIT + [GUARD], "200n", "30u",
                          "1e-15")
    assert period_of(coarse) == pytest.approx(period_of(fine), rel=5e-4)


def test_unguarded_run_stops_with_the_same_set_up(tmp_path):
    # ngspice-45 stops at an early latch flip of the core. A change of
    # ngspice or of the kit's psp103.osdi that removes the stop fails this
    # test, and the guard must then be checked again.
    plain = run_oscillator(tmp_path / "plain", KIT, "1u", "30u", "1e-15")
    assert "Timestep too small" in plain.stdout + plain.stderr


def test_guard_loaded_before_the_kit_fails(tmp_path):
    run = run_oscillator(tmp_path / "early", [GUARD] + KIT, "1u", "5u")
    assert run.returncode != 0
    assert "psp_guard: the kit's psp103.osdi is not loaded" in run.stderr
    assert "period_us" not in read_figures(run.stdout)
