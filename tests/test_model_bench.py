# =============================================================================
# test_model_bench.py - model bench measures on known and broken inputs
# =============================================================================
import importlib.util

import pytest

from helpers import ROOT, require_tool

CASES      = ROOT / "tests" / "cases"
HEADERS    = CASES / "model_bench_header"
NETLISTS   = CASES / "model_bench_netlist"
LOGS       = CASES / "model_bench_logs"
STAND_INS  = CASES / "model_bench_stand_ins"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Numbers and bench parameters
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("40n", 40e-9), ("1.3u", 1.3e-6), ("14e-6", 14e-6), ("2meg", 2e6), ("2M", 2e-3),
    ("2.5f", 2.5e-15), ("8.692e-17", 8.692e-17), ("1k", 1e3), ("0.15um", 0.15e-6), ("-3", -3.0),
])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u5", "4 0n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        bench.spice_number(text)


def test_bench_parameters():
    benches = ROOT / "benches"
    assert bench.deck_parameter(benches / "calibrate.inc", "host_tick") == pytest.approx(40e-9)
    assert bench.deck_parameter(benches / "calibrate_slow.sp", "target_hz") == 32768
    assert bench.deck_parameter(benches / "calibrate_fast.sp", "target_hz") == 262144


def test_missing_or_doubled_parameter_fails(tmp_path):
    with pytest.raises(BenchError, match="found 0"):
        bench.deck_parameter(ROOT / "benches" / "calibrate.inc", "host_clock")
    deck = tmp_path / "twice.sp"
    deck.write_text("title\n.param host_tick = 40n\n.param host_tick = 20n\n")
    with pytest.raises(BenchError, match="found 2"):
        bench.deck_parameter(deck, "host_tick")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.deck_parameter(tmp_path / "absent.sp", "host_tick")


# -----------------------------------------------------------------------------
# Mismatch header
# -----------------------------------------------------------------------------
def test_mismatch_header():
    header = bench.mismatch_header((HEADERS / "header.spice").read_text(), 7)
    lines = header.splitlines()
    for name, section in (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"),
                          ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
                          ("cornerHBT", "hbt_typ")):
        assert any(line.endswith(f"{name}.lib {section}_mismatch") for line in lines), name
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in lines)
    assert ".option seed=7 method=gear reltol=1e-4 chgtol=1e-15" in lines
    assert ".param vdd=1.2" in lines and ".temp 27" in lines


def test_mismatch_header_adds_a_missing_seed():
    header = bench.mismatch_header((HEADERS / "no_seed.spice").read_text(), 3)
    assert ".option seed=3" in header.splitlines()
    assert "seed=1" not in header


def test_broken_header_fails():
    with pytest.raises(BenchError, match="cornerCAP"):
        bench.mismatch_header((HEADERS / "no_capacitor_lib.spice").read_text(), 1)
    switched = bench.mismatch_header((HEADERS / "header.spice").read_text(), 1)
    with pytest.raises(BenchError, match="already"):
        bench.mismatch_header(switched, 2)


def test_corner_environment(tmp_path):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    environ = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "0",
               "SIGNOFF_HEADER": str(HEADERS / "header.spice"),
               "SIGNOFF_NETLIST": str(NETLISTS / "extracted.spice"),
               "SPICE_USERINIT_DIR": str(init), "SIGNOFF_SEED": ""}
    corner = bench.read_corner(environ)
    assert (corner.name, corner.vdd, corner.temp) == ("slow_cold", 1.08, 0.0)

    for key, value, message in (("SIGNOFF_HEADER", "", "SIGNOFF_HEADER not set"),
                                ("SIGNOFF_SEED", "4", "without --samples"),
                                ("SIGNOFF_VDD", "1.2.0", "not a number"),
                                ("SPICE_USERINIT_DIR", str(tmp_path), "spiceinit"),
                                ("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"), "cannot be read")):
        with pytest.raises(BenchError, match=message):
            bench.read_corner(dict(environ, **{key: value}))

    mismatch = tmp_path / "mismatch.spice"
    mismatch.write_text(bench.mismatch_header((HEADERS / "header.spice").read_text(), 1))
    with pytest.raises(BenchError, match="already holds mismatch"):
        bench.read_corner(dict(environ, SIGNOFF_HEADER=str(mismatch)))


# -----------------------------------------------------------------------------
# Timing-node capacitors from the netlist
# -----------------------------------------------------------------------------
def test_extracted_timing_node():
    # 10 fF to VSS, 2 fF from a plate to VSS, 1 fF plate to TRIM0, 2.5 fF to
    # CLKI; the plate-to-plate and plate-to-TNODE couplings do not count
    drawn = bench.timing_capacitors(NETLISTS / "extracted.spice", count=3)
    assert drawn["base"] == pytest.approx((14e-6, 14e-6))
    assert drawn["unit"] == pytest.approx((1.3e-6, 1.3e-6))
    assert drawn["parasitic_f"] == pytest.approx(15.5e-15, rel=1e-9)
    assert drawn["bottom_plates"] == 2


def test_schematic_timing_node():
    drawn = bench.timing_capacitors(NETLISTS / "hierarchy.spice", count=3)
    assert drawn["base"] == pytest.approx((14e-6, 14e-6))
    assert drawn["unit"] == pytest.approx((1.3e-6, 1.3e-6))
    assert drawn["parasitic_f"] == 0
    assert drawn["bottom_plates"] == 2


def test_schematic_core_has_the_whole_array(tmp_path):
    sources = [ROOT / "build" / "xschem" / "osc_core.spice", ROOT / "spice" / "cap_array.spice",
               ROOT / "spice" / "osc_trim.spice"]
    assert sources[0].is_file(), "make netlist builds osc_core"
    path = tmp_path / "osc_trim.spice"
    path.write_text("".join(source.read_text() for source in sources))
    drawn = bench.timing_capacitors(path)
    assert drawn["bottom_plates"] == 24
    assert drawn["base"] == pytest.approx((14e-6, 14e-6))
    assert drawn["unit"] == pytest.approx((1.3e-6, 1.3e-6))


@pytest.mark.parametrize("old, new, message", [
    ("X2 tnode net_0", "X2 net_0 tnode", "found 2"),
    ("X4 tnode VSS cap_cmim l=14u w=14u", "X4 tnode VSS cap_cmim l=14u w=14u\nX6 VSS tnode cap_cmim l=2u w=2u",
     "one base capacitor"),
    ("X1 tnode net_1 cap_cmim l=1.3u w=1.3u", "X1 tnode net_1 cap_cmim l=1.4u w=1.3u", "differ in size"),
    ("X0 tnode net_1 cap_cmim l=1.3u w=1.3u", "X0 tnode net_1 cap_cmim l=1.3u", "no w or l"),
    ("Cw4 TRIM0 net_0 1.0e-15", "Cw4 TRIM0 1.0e-15", "capacitor is not"),
    ("Cw6 CLKI tnode 2.5f", "Cw6 CLKI tnode 2.5q", "not a SPICE number"),
    (".subckt osc_trim", ".subckt osc_core", "no .subckt osc_trim"),
    (".ends\n* ptat_ref", "* ptat_ref", "nested"),
    ("* The cells of a bench", "+ The cells of a bench", "continuation"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    path = edited(tmp_path, NETLISTS / "extracted.spice", old, new)
    with pytest.raises(BenchError, match=message):
        bench.timing_capacitors(path, count=3)


def test_netlist_without_ends_or_file_fails(tmp_path):
    path = edited(tmp_path, NETLISTS / "hierarchy.spice", ".ends osc_trim", "")
    with pytest.raises(BenchError, match="no .ends"):
        bench.timing_capacitors(path, count=3)
    with pytest.raises(BenchError, match="found 3"):
        bench.timing_capacitors(NETLISTS / "hierarchy.spice")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.timing_capacitors(tmp_path / "absent.spice", count=3)


# -----------------------------------------------------------------------------
# Oscillator output
# -----------------------------------------------------------------------------
def test_steps_and_periods():
    steps = bench.read_steps((LOGS / "oscillator.log").read_text())
    assert [(step.range_high, step.code, step.drops) for step in steps] == [(0, 0, 1), (0, 511, 2)]
    assert steps[1].start == pytest.approx(118.01e-6)
    assert bench.step_period(steps[0], 2) == pytest.approx(18e-6, rel=1e-12)

    # two dropped periods: 130 to 190 us holds the step, 190 to 330 us is measured
    assert bench.step_period(steps[1], 2) == pytest.approx(70e-6, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("model_edge_1_4 = 3.300000000000e-04", "model_edge_1_4 = 3.400000000000e-04", "not steady"),
    ("model_start_1 = 1.180100000000e-04", "model_start_1 = 1.310000000000e-04", "before the step"),
    ("model_edge_1_3 = 2.600000000000e-04", "model_edge_1_3 = 1.000000000000e-04", "do not rise"),
    ("model_edge_1_3 = 2.600000000000e-04\n", "", "not 1 to"),
    ("model_start_0 = 8.000000000000e-05\n", "", "no start time"),
    ("model_step 1 0 511 2", "model_step 2 0 511 2", "out of order"),
    ("model_edge_0_2 = 1.000000000000e-04", "model_edge_0_2 = 1.000000000000e-04\n"
                                            "model_edge_0_2 = 1.010000000000e-04", "printed twice"),
])
def test_broken_oscillator_output_fails(tmp_path, old, new, message):
    text = edited(tmp_path, LOGS / "oscillator.log", old, new).read_text()
    with pytest.raises(BenchError, match=message):
        for step in bench.read_steps(text):
            bench.step_period(step, 2)


def test_oscillator_output_without_steps_or_edges_fails():
    with pytest.raises(BenchError, match="no steps"):
        bench.read_steps("model_oscillator: done\n")
    step = bench.read_steps((LOGS / "oscillator.log").read_text())[0]
    with pytest.raises(BenchError, match="3 edges, expected 4"):
        bench.step_period(step, 3)


def test_relative_errors():
    # reference slow 20 and 70 us, fast 2.5 and 9 us
    reference = {(0, 0): 20e-6, (0, 511): 70e-6, (1, 511): 9e-6, (1, 0): 2.5e-6}
    sample = {(0, 0): 20.2e-6, (0, 511): 70.7e-6, (1, 511): 9.0e-6, (1, 0): 2.4e-6}
    lists = bench.mismatch_lists([sample, reference], reference)
    assert lists["period0_rel"]["slow"] == pytest.approx([0.01, 0.0], abs=1e-12)
    assert lists["current_rel"]["slow"][0] == pytest.approx(50 / 50.5 - 1, rel=1e-9)
    assert lists["period0_rel"]["fast"][0] == pytest.approx(-0.04, rel=1e-9)
    assert lists["current_rel"]["fast"][0] == pytest.approx(6.5 / 6.6 - 1, rel=1e-9)

    # a slower part has a smaller current, so its current_rel is negative
    assert bench.relative_errors((20e-6, 120e-6), (20e-6, 70e-6))[1] == pytest.approx(-0.5)
    with pytest.raises(BenchError, match="out of order"):
        bench.relative_errors((70e-6, 20e-6), (20e-6, 70e-6))
    with pytest.raises(BenchError, match=r"\(1, 0\)"):
        bench.mismatch_lists([{key: value for key, value in sample.items() if key != (1, 0)}],
                             reference)


def test_sequence_lines():
    lines = bench.sequence_fill([(0, 0, 1), (1, 511, 3)]).splitlines()
    assert lines == ["compose ranges  values 0 1 0",
                     "compose codes   values 0 511 0",
                     "compose guesses values 2.0000e-05 9.3875e-06 0",
                     "compose drops   values 1 3 0"]


# -----------------------------------------------------------------------------
# Logs and printed figures
# -----------------------------------------------------------------------------
def test_clean_log_passes():
    bench.check_log((LOGS / "oscillator.log").read_text(), "run", "model_oscillator: done")
    bench.check_log((LOGS / "tdc_null.log").read_text(), "tdc_null")


@pytest.mark.parametrize("line", [
    "Error: vector clk not found",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-04, timestep = 1.25e-22: trouble with node",
    "model_oscillator: too few CLK edges at step 1",
    "bias_settled: VPGS or VB1 never left its band after SEN rose",
    "Error: measure  edge  when(WHEN) : out of interval",
])
def test_log_with_a_failure_fails(line):
    text = (LOGS / "oscillator.log").read_text() + line + "\n"
    with pytest.raises(BenchError):
        bench.check_log(text, "run", "model_oscillator: done")


def test_log_without_its_end_fails():
    text = (LOGS / "oscillator.log").read_text().replace("model_oscillator: done\n", "")
    with pytest.raises(BenchError, match="did not reach"):
        bench.check_log(text, "run", "model_oscillator: done")


def test_converter_figures():
    values = bench.pick(bench.printed_values((LOGS / "tdc_null.log").read_text(), bench.TDC_NAMES),
                        bench.TDC_FIGURES, "tdc_null")
    assert values == {"null_error_pct": 0.138742, "v0_mv": 352.616,
                      "fast_range_null_error_pct": 0.325627, "fast_range_v0_mv": 352.542,
                      "offset_mv": -0.0078125}


@pytest.mark.parametrize("old, new, message", [
    ("offset_mv = -0.0078125\n", "", "offset_mv not printed"),
    ("v0_mv = 352.616", "v0_mv = abc", "v0_mv not printed"),
    ("fast_range_v0_mv = 352.542", "fast_range_v0_mv = nan", "not finite"),
    ("null_error_pct = 0.138742", "null_error_pct = 0.138742\nnull_error_pct = 0.2", "printed twice"),
])
def test_broken_converter_figures_fail(tmp_path, old, new, message):
    text = edited(tmp_path, LOGS / "tdc_null.log", old, new).read_text()
    with pytest.raises(BenchError, match=message):
        bench.pick(bench.printed_values(text, bench.TDC_NAMES), bench.TDC_FIGURES, "tdc_null")


def test_indexed_values_and_offsets():
    values = {"model_offset_1": 0.2, "model_offset_0": -0.1}
    assert bench.indexed(values, bench.OFFSET, 2, "run") == [-0.1, 0.2]
    with pytest.raises(BenchError, match="expected 3"):
        bench.indexed(values, bench.OFFSET, 3, "run")
    assert bench.check_offsets([0.5, -3.8], "run") == [0.5, -3.8]
    with pytest.raises(BenchError, match=r"\[1\]"):
        bench.check_offsets([0.5, -3.99], "run")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_deck_assembly():
    header = (STAND_INS / "header.spice").read_text()
    deck = bench.build_deck(bench.BENCHES / "model_comparator.sp", header, "cells.spice",
                            {"COMPARATORS": "xcmp0 a b c comparator", "COUNT": "1",
                             "CYCLES": "9", "DECISIONS": "dec0"})
    lines = deck.splitlines()
    assert lines[0].startswith("model_comparator - ")
    assert lines[1:5] == header.splitlines()
    assert lines[5] == ".include cells.spice"
    assert "$ROOT" not in deck and "@" not in deck
    assert "bias_settled: bias still moving" in deck


def test_deck_with_a_wrong_fill_fails():
    header = (STAND_INS / "header.spice").read_text()
    template = bench.BENCHES / "model_capacitance.sp"
    with pytest.raises(BenchError, match="@COUNT@ not filled"):
        bench.build_deck(template, header, "cells.spice", {"CAPACITORS": ""})
    with pytest.raises(BenchError, match="no @SAMPLES@"):
        bench.build_deck(template, header, "cells.spice",
                         {"CAPACITORS": "", "COUNT": "0", "SAMPLES": "1"})


# -----------------------------------------------------------------------------
# Templates on stand-in cells with known answers
# -----------------------------------------------------------------------------
@pytest.fixture
def runner(tmp_path):
    require_tool("ngspice")
    return bench.Runner(tmp_path)


HEADER = (STAND_INS / "header.spice").read_text()


def test_capacitance_template(runner):
    values = bench.capacitances(runner, "capacitance", HEADER, STAND_INS / "capacitor.spice",
                                [(14e-6, 14e-6), (1.3e-6, 2.6e-6)])
    assert values == pytest.approx([294e-15, 5.07e-15], rel=1e-6)


def test_oscillator_template(runner):
    # slow 20 and 71.1 us, then RANGE high: 17.775 and 5 us
    periods = bench.oscillator_periods(runner, "steps", HEADER, STAND_INS / "oscillator.spice",
                                       bench.mismatch_sequence(), 1)
    assert periods == pytest.approx([20e-6, 71.1e-6, 17.775e-6, 5e-6], rel=2e-4)

    periods = bench.oscillator_periods(runner, "codes", HEADER, STAND_INS / "oscillator.spice",
                                       [(0, 64, 1), (0, 1, 1)], 2)
    assert periods == pytest.approx([26.4e-6, 20.1e-6], rel=2e-4)


def test_stopped_oscillator_fails(runner):
    with pytest.raises(BenchError, match="too few CLK edges at step 2"):
        bench.oscillator_periods(runner, "stopped", HEADER, STAND_INS / "stopped.spice",
                                 bench.mismatch_sequence(), 1)


def test_comparator_template(runner):
    offsets = bench.comparator_offsets(runner, "comparators", HEADER,
                                       STAND_INS / "comparator.spice", 2)
    assert offsets == pytest.approx([0.7, 0.7], abs=8 / 2 ** bench.BISECTIONS)


# -----------------------------------------------------------------------------
# Cells handed to the jitter bench
# -----------------------------------------------------------------------------
NETLIST = """\
* cells
.subckt ptat_ref EN VPG VPC VDD VSS
XR1 a b VSS rppd w=0.5e-6 l=20e-6
.ends ptat_ref

.subckt sense_bias SEN VPG VPC VPGS VPCS VDD VSS
XR2 a b VSS rppd w=0.5e-6 l=20e-6
.ends sense_bias

.subckt osc_trim RNG CLKI VDD VSS
M1 a b c d nmos
.ends osc_trim
"""


def test_subcircuit_text_takes_one_cell():
    text = bench.subcircuit_text(NETLIST, "ptat_ref")
    assert text.splitlines()[0] == ".subckt ptat_ref EN VPG VPC VDD VSS"
    assert text.splitlines()[-1] == ".ends ptat_ref"
    assert "XR2" not in text
    assert "M1" in bench.subcircuit_text(NETLIST, "osc_trim")


def test_missing_subcircuit_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.subcircuit_text(NETLIST, "comparator")


# -----------------------------------------------------------------------------
# Expected periods of the jitter deck
# -----------------------------------------------------------------------------
def linear_periods(base, step):
    """Periods at code 0 and each single bit of a range whose period is base + step * code."""
    return {0: base, **{1 << bit: base + step * (1 << bit) for bit in range(bench.BITS)}}


JITTER_PERIODS = {"slow": linear_periods(18e-6, 0.1e-6), "fast": linear_periods(2.6e-6, 0.012e-6)}


def estimates(text):
    return [float(line.split("=")[1]) for line in text.splitlines()
            if line.strip().startswith("set t_est =")]


def test_superposed_period_known_answer():
    # code 125 = 1 + 4 + 8 + 16 + 32 + 64
    assert bench.superposed_period(JITTER_PERIODS["slow"], 125) == pytest.approx(30.5e-6, rel=1e-9)
    assert bench.superposed_period(JITTER_PERIODS["fast"], 0) == pytest.approx(2.6e-6, rel=1e-9)


def test_jitter_deck_takes_the_measured_periods():
    text = (ROOT / "benches" / "jitter.sp").read_text()
    assert estimates(bench.jitter_deck(text, JITTER_PERIODS)) == pytest.approx([30.5e-6, 3.668e-6],
                                                                              rel=1e-4)
    # a fast range five times slower gets five times the estimate
    slower = dict(JITTER_PERIODS, fast={code: 5 * value
                                        for code, value in JITTER_PERIODS["fast"].items()})
    assert estimates(bench.jitter_deck(text, slower)) == pytest.approx([30.5e-6, 18.34e-6],
                                                                      rel=1e-4)


def test_jitter_deck_without_a_range_fails():
    text = (ROOT / "benches" / "jitter.sp").read_text()
    assert "set name = fast" in text
    with pytest.raises(BenchError, match="one code and period estimate a range"):
        bench.jitter_deck(text.replace("set name = fast", "set label = fast"), JITTER_PERIODS)
    with pytest.raises(BenchError, match="unexpected range"):
        bench.jitter_deck(text.replace("set name = fast", "set name = slow"), JITTER_PERIODS)
