# =============================================================================
# test_rule_check.py - layout rule check on known layouts
# =============================================================================
import re
import subprocess
import sys

import klayout.db as db
import pytest

from cases.rule_cases import ACTIV, CASES, RULES, Case, write_gds
from helpers import ROOT

SCRIPT    = ROOT / "scripts" / "rule_check.py"
SUMMARY   = re.compile(r"^rule_check\.(\S+) = (\d+)$")
VIOLATION = re.compile(r"^violation (\S+) +(\S+) +box "
                       r"(\S+) (\S+) (\S+) (\S+) um$")


def run_check(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *options],
                          capture_output=True, text=True, timeout=120)


def parse(text):
    counts, boxes = {}, {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
        match = VIOLATION.match(line)
        if match:
            box = tuple(float(value) for value in match.group(3, 4, 5, 6))
            boxes.setdefault(match.group(1), []).append(box)
    return counts, boxes


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer(name, tmp_path):
    case = CASES[name]
    run = run_check(write_gds(tmp_path / f"{name}.gds", case))
    counts, boxes = parse(run.stdout)

    assert run.returncode == (1 if case.counts else 0), run.stdout + run.stderr
    assert sorted(counts) == sorted(RULES)
    for rule in RULES:
        assert counts[rule] == case.counts.get(rule, 0), rule
        assert len(boxes.get(rule, [])) == counts[rule], rule
    for rule, expected in case.boxes.items():
        found = [value for box in sorted(boxes[rule]) for value in box]
        wanted = [value for box in sorted(expected) for value in box]
        assert found == pytest.approx(wanted, abs=1e-3), rule


def test_strip_fails_on_its_far_part_only(tmp_path):
    run = run_check(write_gds(tmp_path / "strip.gds", CASES["latchup_strip"]))
    counts, boxes = parse(run.stdout)
    assert counts["LU.b"] == 1
    left, bottom, right, top = boxes["LU.b"][0]
    assert left == pytest.approx(20.0, abs=0.03)
    assert right == pytest.approx(45.0, abs=1e-3)


def test_named_cell_is_checked(tmp_path):
    gds = write_gds(tmp_path / "named.gds", CASES["latchup_strip"],
                    top="osc_trim")
    run = run_check(gds, "--cell", "osc_trim")
    assert run.returncode == 1
    assert parse(run.stdout)[0]["LU.b"] == 1


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def assert_refused(run, message):
    assert run.returncode == 2, run.stdout + run.stderr
    assert message in run.stderr
    assert not parse(run.stdout)[0], "a summary was printed for a failed run"


def test_missing_gds_fails(tmp_path):
    assert_refused(run_check(tmp_path / "absent.gds"), "no GDS file")


def test_text_file_fails(tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("osc_trim layout\n")
    assert_refused(run_check(gds), "not a GDS stream")


def test_garbled_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "garbled.gds", CASES["metal1_fail"])
    data = bytearray(gds.read_bytes())
    for index in range(100, len(data), 7):
        data[index] ^= 0x5A
    gds.write_bytes(bytes(data))
    assert_refused(run_check(gds), "cannot read")


def test_truncated_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "cut.gds", CASES["latchup_clean"])
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    assert_refused(run_check(gds), "cannot read")


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", CASES["latchup_clean"])
    assert_refused(run_check(gds, "--cell", "osc_trim"), "no cell osc_trim")


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", Case([]))
    assert_refused(run_check(gds), "is empty")


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_gds(tmp_path / "two.gds", CASES["latchup_clean"])
    layout = db.Layout()
    layout.read(str(gds))
    other = layout.create_cell("OTHER")
    other.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(gds))
    assert_refused(run_check(gds), "2 top cells")
    assert run_check(gds, "--cell", "TOP").returncode == 0

