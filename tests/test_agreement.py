# =============================================================================
# test_agreement.py - agreement bench on known and broken runs
# =============================================================================
import importlib.util
import re
import sys

import pytest

from helpers import ROOT, read_figures

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "agreement_known"
FAKE = CASES / "agreement_fake" / "ngspice.py"
IDEAL = CASES / "model_ideal" / "params.json"

spec = importlib.util.spec_from_file_location("agreement", ROOT / "scripts" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)
PARAMETER_JOB = agreement.parameter_job

# Transistor figures of the known logs, and the ideal part's hand-computed
# calibration (T = 30.5 us at code 105, 3.816 us at code 118, test_model.py).
SLOW_HZ, SLOW_CODE = 32711.5, 125
FAST_HZ, FAST_CODE = 261200.0, 89
MODEL_SLOW_HZ, MODEL_SLOW_CODE = 1 / 30.5e-6, 105
MODEL_FAST_HZ, MODEL_FAST_CODE = 1 / 3.816e-6, 118


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Calibration log
# -----------------------------------------------------------------------------
def test_known_logs_give_frequency_and_code():
    slow = agreement.read_calibration(KNOWN / "calibrate_slow.log")
    fast = agreement.read_calibration(KNOWN / "calibrate_fast.log")
    assert slow.freq_hz == pytest.approx(SLOW_HZ, rel=1e-12)
    assert slow.code == SLOW_CODE
    assert fast.freq_hz == pytest.approx(FAST_HZ, rel=1e-12)
    assert fast.code == FAST_CODE


@pytest.mark.parametrize("case, reason", [
    ("agreement_missing_freq", "no freq_hz"),
    ("agreement_garbled", "unreadable value"),
    ("agreement_empty", "no freq_hz"),
    ("agreement_measure_failed", "fewer than 70 clock edges"),
])
def test_broken_log_fails(case, reason):
    with pytest.raises(agreement.AgreementError, match=reason):
        agreement.read_calibration(CASES / case / "run.log")


def test_absent_log_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="does not exist"):
        agreement.read_calibration(tmp_path / "run.log")


@pytest.mark.parametrize("lines", [
    "freq_hz = 32711.5\ntrim_code = 512",
    "freq_hz = 32711.5\ntrim_code = 12.5",
    "freq_hz = -32711.49\ntrim_code = 125",
    "freq_hz = nan\ntrim_code = 125",
    "freq_hz = 32711.5\nfreq_hz = 32711.5\ntrim_code = 125",
    "freq_hz = 32711.5",
])
def test_impossible_figures_fail(tmp_path, lines):
    with pytest.raises(agreement.AgreementError):
        agreement.read_calibration(log(tmp_path, lines + "\n"))


# -----------------------------------------------------------------------------
# Percentage
# -----------------------------------------------------------------------------
def test_percentage_is_taken_against_the_transistors_in_both_orders():
    assert agreement.agreement_pct(101.0, 100.0) == pytest.approx(1.0, rel=1e-12)
    assert agreement.agreement_pct(100.0, 101.0) == pytest.approx(-100 / 101, rel=1e-12)
    assert agreement.agreement_pct(50.0, 100.0) == pytest.approx(-50.0, rel=1e-12)


@pytest.mark.parametrize("model_hz, transistor_hz", [(100.0, 0.0), (0.0, 100.0),
                                                     (float("inf"), 100.0)])
def test_percentage_refuses_a_missing_frequency(model_hz, transistor_hz):
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct(model_hz, transistor_hz)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_deck_takes_the_committed_body_after_header_and_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = agreement.write_deck(agreement.DECKS["fast"], header, netlist, tmp_path / "fast")
    text = deck.read_text()
    lines = text.splitlines()

    assert lines[0] == agreement.DECKS["fast"].read_text().splitlines()[0]
    assert lines[1:3] == [f'.include "{header}"', f'.include "{netlist}"']
    assert lines[-1] == ".end"
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/logic/willow_logic.so"' in text
    assert re.search(r"^\.param range_hi\s*=\s*1\s*$", text, re.MULTILINE)
    assert 'echo "freq_hz = $&freq"' in text
    assert 'echo "trim_code = $&trim_code"' in text


def test_deck_with_a_missing_include_fails(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("title\n.include $ROOT/absent.inc\n.end\n")
    with pytest.raises(agreement.AgreementError, match="absent.inc"):
        agreement.write_deck(source, "h", "n", tmp_path / "run", root=tmp_path)


def test_deck_that_includes_itself_fails(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("title\n.include $ROOT/bench.sp\n.end\n")
    with pytest.raises(agreement.AgreementError, match="includes itself"):
        agreement.write_deck(source, "h", "n", tmp_path / "run", root=tmp_path)


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------
def test_failing_job_fails_the_run(tmp_path):
    jobs = [
        agreement.Job("quiet", [sys.executable, "-c", "print('fine')"], tmp_path,
                      tmp_path / "quiet.log"),
        agreement.Job("broken", [sys.executable, "-c", "print('went wrong'); raise SystemExit(3)"],
                      tmp_path, tmp_path / "broken.log"),
    ]
    with pytest.raises(agreement.AgreementError, match="broken: exited with 3") as error:
        agreement.run_jobs(jobs)
    assert "went wrong" in str(error.value)
    assert "quiet:" not in str(error.value)


def test_missing_program_fails(tmp_path):
    job = agreement.Job("sim", [str(tmp_path / "absent")], tmp_path, tmp_path / "sim.log")
    with pytest.raises(agreement.AgreementError, match="cannot be started"):
        agreement.run_jobs([job])


def test_parameter_log_must_name_one_file(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_parameter_path(log(tmp_path, "no path here\n"))
    with pytest.raises(agreement.AgreementError):
        agreement.read_parameter_path(log(tmp_path, "parameters: a.json\nparameters: b.json\n"))
    assert agreement.read_parameter_path(log(tmp_path, "parameters: a.json\n")).name == "a.json"


# -----------------------------------------------------------------------------
# Whole command with a stand-in simulator
# -----------------------------------------------------------------------------
def parameter_stub(path, status=0):
    def job(directory):
        folder = directory / "model"
        folder.mkdir(parents=True, exist_ok=True)
        code = f"print('parameters: {path}'); raise SystemExit({status})"
        return agreement.Job("model", [sys.executable, "-c", code], folder,
                             folder / "parameters.log")
    return job


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(agreement, "NGSPICE", [sys.executable, str(FAKE)])
    monkeypatch.setattr(agreement, "parameter_job", parameter_stub(IDEAL))
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "ideal",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
    }


def test_command_prints_the_known_figures(environment, capsys):
    assert agreement.main([], environment) == 0
    figures = read_figures(capsys.readouterr().out)

    assert figures["slow_pct"] == pytest.approx((MODEL_SLOW_HZ / SLOW_HZ - 1) * 100, abs=1e-6)
    assert figures["fast_pct"] == pytest.approx((MODEL_FAST_HZ / FAST_HZ - 1) * 100, abs=1e-6)
    assert figures["model_code_slow"] == MODEL_SLOW_CODE
    assert figures["transistor_code_slow"] == SLOW_CODE
    assert figures["model_code_fast"] == MODEL_FAST_CODE
    assert figures["transistor_code_fast"] == FAST_CODE
    assert figures["model_freq_slow_hz"] == pytest.approx(MODEL_SLOW_HZ, rel=1e-7)
    assert figures["transistor_freq_fast_hz"] == pytest.approx(FAST_HZ, rel=1e-7)


def test_failing_calibration_fails_the_command(environment, monkeypatch, capsys):
    monkeypatch.setattr(agreement, "NGSPICE", [sys.executable, str(FAKE), "--fail", "fast"])
    assert agreement.main([], environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "calibrate_fast: exited with 1" in captured.err
    assert "Timestep too small" in captured.err


def test_failing_parameter_bench_fails_the_command(environment, monkeypatch, capsys):
    monkeypatch.setattr(agreement, "parameter_job", parameter_stub(IDEAL, status=2))
    assert agreement.main([], environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model: exited with 2" in captured.err


def test_parameters_of_another_corner_fail(environment, capsys):
    environment["SIGNOFF_CORNER"] = "tt"
    assert agreement.main([], environment) == 1
    assert "holds corner ideal" in capsys.readouterr().err


def test_missing_netlist_fails(environment, capsys):
    del environment["SIGNOFF_NETLIST"]
    assert agreement.main([], environment) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_missing_parameter_bench_fails_before_any_simulation(environment, monkeypatch, capsys,
                                                              tmp_path):
    monkeypatch.setattr(agreement, "parameter_job", PARAMETER_JOB)
    monkeypatch.setattr(agreement, "MODEL_BENCH", tmp_path / "model_bench.py")
    assert agreement.main([], environment) == 1
    assert "model has no parameters" in capsys.readouterr().err
    assert not any((tmp_path / "run").iterdir())
