# =============================================================================
# test_array_steps.py - carry-step script on known and broken logs
# =============================================================================
import importlib.util

import pytest

from helpers import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("array_steps", ROOT / "scripts" / "array_steps.py")
array_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_steps)


def periods(extra=None):
    """10 ns a code from 1000 ns, plus extra ns from the given codes on."""
    table = {}
    for code in array_steps.CODES["fast"]:
        table[code] = 1000.0 + 10.0 * code
        for start, add in (extra or {}).items():
            if code >= start:
                table[code] += add
    return table


def write(tmp_path, table, text=None):
    path = tmp_path / "run.log"
    body = text if text is not None else "\n".join(
        f"period_ns_{code} = {value}" for code, value in table.items())
    path.write_text("ngspice output\n" + body + "\n")
    return path


# -----------------------------------------------------------------------------
# Known answer: a log with a 40 ns jump at the carry into bit 6
# -----------------------------------------------------------------------------
def test_known_answer(capsys):
    assert array_steps.main([str(CASES / "array_steps_known.log")]) == 0
    out = capsys.readouterr().out
    mean = (5110.0 + 40.0) / 511
    assert f"mean_step_ns = {mean:.4f}" in out
    assert f"step_lsb_63_64 = {50.0 / mean:.3f}" in out
    assert f"step_lsb_31_32 = {10.0 / mean:.3f}" in out
    assert f"max_carry_step_lsb = {50.0 / mean:.3f}" in out


def test_factor_of_two_is_seen():
    _, one = array_steps.steps(periods({64: 10.0}))
    _, two = array_steps.steps(periods({64: 30.0}))
    assert two[63] / one[63] == pytest.approx(2.0, rel=0.02)


def test_swapped_edge_gives_a_negative_step():
    # the period falls from 63 to 64: the step is negative, not its size
    _, carry = array_steps.steps(periods({64: -20.0}))
    assert carry[63] < 0
    assert carry[31] > 0


# steps of +30 and -40 ns, then +60 and -10 ns, at the carries into bits 5 and 7
@pytest.mark.parametrize("first, second, worst_ns", [(20.0, -50.0, -40.0), (50.0, -20.0, 60.0)])
def test_worst_is_the_largest_size_in_either_order(tmp_path, capsys, first, second, worst_ns):
    table = periods({32: first, 128: second})
    assert array_steps.main([str(write(tmp_path, table))]) == 0
    out = capsys.readouterr().out
    mean = (table[511] - table[0]) / 511
    assert f"max_carry_step_lsb = {worst_ns / mean:.3f}" in out


# -----------------------------------------------------------------------------
# Broken inputs fail
# -----------------------------------------------------------------------------
def test_missing_code_fails(tmp_path):
    table = periods()
    del table[128]
    assert array_steps.main([str(write(tmp_path, table))]) == 1


def test_garbled_value_fails(tmp_path):
    table = periods()
    text = "\n".join(f"period_ns_{c} = {v}" for c, v in table.items()).replace(
        "period_ns_64 = 1640.0", "period_ns_64 = 1.6.4")
    assert array_steps.main([str(write(tmp_path, table, text))]) == 1


def test_empty_value_fails(tmp_path):
    table = periods()
    text = "\n".join(f"period_ns_{c} = {v}" for c, v in table.items()).replace(
        "period_ns_0 = 1000.0", "period_ns_0 = ")
    assert array_steps.main([str(write(tmp_path, table, text))]) == 1


def test_repeated_code_fails(tmp_path):
    table = periods()
    text = "\n".join(f"period_ns_{c} = {v}" for c, v in table.items()) + "\nperiod_ns_0 = 1000.0"
    assert array_steps.main([str(write(tmp_path, table, text))]) == 1


def test_failed_period_fails(tmp_path, capsys):
    table = periods()
    del table[128]
    text = "\n".join(f"period_ns_{c} = {v}" for c, v in table.items()) + (
        "\nmeasure_period: CLK period not steady after the settling time, code 128")
    assert array_steps.main([str(write(tmp_path, table, text))]) == 1
    assert "code 128" in capsys.readouterr().err


def test_failed_measure_with_a_period_fails(tmp_path, capsys):
    # a failed meas keeps its old value, so the period line alone proves nothing
    table = periods()
    text = "\n".join(f"period_ns_{c} = {v}" for c, v in table.items()).replace(
        "period_ns_64 =", " meas tran t_first when v(clk)=0.6 rise=1 td=5e-05 failed!\nperiod_ns_64 =")
    assert array_steps.main([str(write(tmp_path, table, text))]) == 1
    assert "failed!" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert array_steps.main([str(tmp_path / "absent.log")]) == 1


def test_span_that_does_not_grow_fails(tmp_path):
    table = periods()
    table[511] = table[0]
    assert array_steps.main([str(write(tmp_path, table))]) == 1


# -----------------------------------------------------------------------------
# Slow range: period gaps at the major carries
# -----------------------------------------------------------------------------
def slow_log(tmp_path, extra=None):
    """20 us at TRIM = 0, 80 ns a code, plus extra ns from the given codes on."""
    table = {}
    for code in array_steps.CODES["slow"]:
        table[code] = 20000.0 + 80.0 * code
        for start, add in (extra or {}).items():
            if code >= start:
                table[code] += add
    return table, write(tmp_path, table)


def test_slow_known_gap(tmp_path, capsys):
    # 400 ns more from 128 on: T(127) = 30160 ns, T(128) = 30640 ns
    table, path = slow_log(tmp_path, {128: 400.0})
    assert array_steps.main(["--range", "slow", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"gap_pct_127_128 = {480.0 / 30160.0 * 100:.3f}" in out
    assert f"gap_pct_63_64 = {80.0 / 25040.0 * 100:.3f}" in out
    assert f"max_carry_gap_pct = {480.0 / 30160.0 * 100:.3f}" in out
    assert "gap_pct_0_1" not in out


def test_slow_gap_doubles(tmp_path):
    one, _ = slow_log(tmp_path, {256: 200.0})
    two, _ = slow_log(tmp_path, {256: 480.0})
    ratio = array_steps.gaps(two)[255] / array_steps.gaps(one)[255]
    # 280 ns against 560 ns on the same T(255)
    assert ratio == pytest.approx(2.0, rel=1e-9)


# gaps of 1.5% and 0.9% at the carries into bits 6 and 8, then the other way
@pytest.mark.parametrize("at_64, at_256, worst", [(1.5, 0.9, 64), (0.9, 1.5, 256)])
def test_slow_worst_gap_in_either_order(tmp_path, capsys, at_64, at_256, worst):
    table = {code: 20000.0 + 80.0 * code for code in array_steps.CODES["slow"]}
    table[64] = table[63] * (1 + at_64 / 100)
    for code in (127, 128, 255):
        table[code] += table[64] - (20000.0 + 80.0 * 64)
    table[256] = table[255] * (1 + at_256 / 100)
    table[511] = table[256] + 80.0 * 255
    path = write(tmp_path, table)
    assert array_steps.main(["--range", "slow", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"max_carry_gap_pct = {1.5:.3f}" in out
    assert f"gap_pct_{worst - 1}_{worst} = {1.5:.3f}" in out


def test_slow_log_from_signoff_dir(tmp_path, monkeypatch, capsys):
    _, path = slow_log(tmp_path, {128: 400.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    assert array_steps.main(["--range", "slow"]) == 0
    assert "max_carry_gap_pct" in capsys.readouterr().out


def test_slow_missing_code_fails(tmp_path):
    table, _ = slow_log(tmp_path)
    del table[255]
    assert array_steps.main(["--range", "slow", str(write(tmp_path, table))]) == 1


def test_no_log_and_no_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array_steps.main(["--range", "slow"]) == 1
