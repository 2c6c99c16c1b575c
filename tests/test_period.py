# =============================================================================
# test_period.py - settled-period measure on known and broken clocks
# =============================================================================
import pytest

from helpers import ROOT, read_figures, run_deck

INCLUDE = ROOT / "benches" / "measure_period.inc"
EDGE    = 2e-9

DECK = """\
period_case - settled-period measure on a known clock
.csparam half_vdd = 0.6
vclk clk_s 0 pwl(0 0
{points})
rclk clk_s {node} 1k
cclk {node} 0 20f
.control
set num_threads=1
save v({node})
let t_est = {t_est}
set period_case = "known clock"
{mark}.include {include}
let period_us = period * 1e6
echo "period_us = $&period_us"
.endc
.end
"""


def clock(rises, widths):
    points = []
    for rise, width in zip(rises, widths):
        points += [(rise, 0), (rise + EDGE, 1.2), (rise + width, 1.2), (rise + width + EDGE, 0)]
    return "\n".join(f"+ {time:.6e} {level}" for time, level in points)


def run(tmp_path, rises, widths=None, t_est=2.5e-6, node="clk", mark=False):
    widths = widths or [0.5e-6] * len(rises)
    deck = tmp_path / "period_case.sp"
    deck.write_text(DECK.format(points=clock(rises, widths), node=node, t_est=t_est,
                                mark="set period_mark\n" if mark else "", include=INCLUDE))
    return run_deck(deck)


def grid(start, period, count):
    return [start + number * period for number in range(count)]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_known_answer(tmp_path):
    # 3.1 us before the settling time, 2.5 us after it, and a high time that
    # alternates between 0.5 and 1.5 us, so falling edges give no steady period
    rises = grid(1.3e-6, 3.1e-6, 26) + grid(81.1e-6, 2.5e-6, 6)
    widths = [0.5e-6, 1.5e-6] * 16
    result = run(tmp_path, rises, widths)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert read_figures(result.stdout)["period_us"] == pytest.approx(2.5, rel=1e-4)


def test_faster_clock_counts_every_period(tmp_path):
    # a 1 us clock against an estimate of 2.5 us: twelve whole periods
    result = run(tmp_path, grid(1.3e-6, 1e-6, 104), [0.3e-6] * 104)
    assert result.returncode == 0, result.stdout[-2000:]
    assert read_figures(result.stdout)["period_us"] == pytest.approx(1.0, rel=1e-4)


# -----------------------------------------------------------------------------
# Broken clocks fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("rises, node, message", [
    (grid(1.3e-6, 2.5e-6, 34), "clk_renamed", "fewer than two CLK edges"),
    (grid(1.3e-6, 2.5e-6, 33), "clk", "fewer than two CLK edges"),
    (grid(1.3e-6, 2.5e-6, 35), "clk", "fewer than three whole CLK periods"),
    (grid(1.3e-6, 2.5e-6, 31) + [81.1e-6, 83.7e-6, 86.2e-6, 88.7e-6, 91.2e-6], "clk",
     "CLK period not steady"),
    (grid(1.3e-6, 2.5e-6, 31) + [81.1e-6, 82.3e-6, 83.6e-6, 86.1e-6, 88.6e-6, 91.1e-6], "clk",
     "CLK period not steady"),
])
def test_broken_clock_fails(tmp_path, rises, node, message):
    result = run(tmp_path, rises, node=node)
    assert result.returncode != 0
    assert f"measure_period: {message}" in result.stdout
    assert "known clock" in result.stdout
    assert "period_us" not in read_figures(result.stdout)


# -----------------------------------------------------------------------------
# Marked failures for benches that judge a row
# -----------------------------------------------------------------------------
def test_marked_failure_leaves_a_zero_period(tmp_path):
    result = run(tmp_path, grid(1.3e-6, 2.5e-6, 33), mark=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "measure_period: fewer than two CLK edges" in result.stdout
    assert read_figures(result.stdout)["period_us"] == 0


def test_mark_keeps_a_good_clock(tmp_path):
    result = run(tmp_path, grid(1.3e-6, 2.5e-6, 40), mark=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert read_figures(result.stdout)["period_us"] == pytest.approx(2.5, rel=1e-4)
