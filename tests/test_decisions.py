# =============================================================================
# test_decisions.py - decision-hold measure on known and broken signals
# =============================================================================
import pytest

from helpers import ROOT, read_figures, run_deck

KNOWN   = ROOT / "tests" / "cases" / "decisions_known.sp"
INCLUDE = ROOT / "benches" / "measure_decisions.inc"


def run_variant(tmp_path, old="", new=""):
    text = KNOWN.read_text().replace("../../benches/measure_decisions.inc", str(INCLUDE))
    if old:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "decisions_case.sp"
    deck.write_text(text)
    return run_deck(deck)


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
def test_known_answer():
    run = run_deck(KNOWN)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = read_figures(run.stdout)

    # residues read before the strobe, where B still holds them
    assert [figures[f"residue_mv_{k}"] for k in range(1, 7)] == \
        pytest.approx([-100, 100, -30, 30, -5, 5], abs=1e-3)

    # decision 3 is right at the strobe start and wrong when sampled, 5 the
    # other way round
    assert [figures[f"dec_matches_{k}"] for k in range(1, 7)] == [1, 1, 0, 1, 1, 0]
    assert figures["wrong_decisions"] == 2


def test_swapped_plate_sign(tmp_path):
    # B and VB1 swapped: every residue changes sign, so decisions 1, 2, 4 and
    # 5 are wrong and 3 and 6 right
    text = KNOWN.read_text().replace("../../benches/measure_decisions.inc", str(INCLUDE))
    text = text.replace("vplb plb  0", "vplb swap 0").replace("vvb1 vb1  0", "vvb1 plb  0")
    text = text.replace("vplb swap 0", "vplb vb1  0")
    deck = tmp_path / "swapped.sp"
    deck.write_text(text)
    result = run_deck(deck)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = read_figures(result.stdout)
    assert figures["residue_mv_1"] == pytest.approx(100, abs=1e-3)
    assert [figures[f"dec_matches_{k}"] for k in range(1, 7)] == [0, 0, 1, 0, 0, 1]
    assert figures["wrong_decisions"] == 4


# -----------------------------------------------------------------------------
# Missing or garbled inputs fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    (" dec  0", " renamed 0", "decision 1 was not read"),
    ("+ 460u 0.15 460.01u 0.495 500u 0.495", "+ 460u 0.15 460.01u 0.4995 500u 0.4995",
     "residue of decision 5 is under 1 mV"),
    (".csparam fin6 = 640u", ".csparam fin6 = 900u", "decision 6 was not read"),
    ("vdd  vdd  0  1.2", "vdd  vdd  0  0", "no supply"),
])
def test_broken_input_fails(tmp_path, old, new, message):
    result = run_variant(tmp_path, old, new)
    assert result.returncode != 0
    assert message in result.stdout
    assert "wrong_decisions" not in read_figures(result.stdout)
