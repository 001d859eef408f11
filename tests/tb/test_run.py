"""The logic benches' runner: figures taken from Icarus output."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("tb_run", ROOT / "tb" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

FINISHED = "logic bench finished after"
EXCERPT = """case RE and WE both high: 6 cycles, 0 failures
FAIL sleep, clock running, cycle 116, 1165.000 ns: Q moved with no read served (RE 1, WE 0, READY 0)
case sleep, clock running: 12 cycles, 3 failures
logic bench finished after 1730 cycles
failures = 3
"""


def test_known_answer():
    assert run.figure(EXCERPT, "failures", FINISHED) == 3


def test_other_figures_are_not_taken():
    text = EXCERPT.replace("failures = 3", "unknown_outputs = 0\nfailures = 12")
    assert run.figure(text, "failures", FINISHED) == 12
    assert run.figure(text, "unknown_outputs", FINISHED) == 0


@pytest.mark.parametrize(
    "text, message",
    [
        pytest.param("", "did not reach its end", id="empty"),
        pytest.param(EXCERPT.replace("failures = 3\n", ""), "no 'failures = N' line", id="missing"),
        pytest.param(EXCERPT.replace(FINISHED, "logic bench stopped after"), "did not reach its end", id="unfinished"),
        pytest.param(EXCERPT.replace("failures = 3", "failures = x"), "not a count", id="garbled"),
        pytest.param(EXCERPT.replace("failures = 3", "failures = -1"), "not a count", id="negative"),
        pytest.param(EXCERPT.replace("failures = 3", "failures = 3.5"), "not a count", id="fraction"),
        pytest.param(EXCERPT.replace("failures = 3", "failures ="), "not a count", id="no-value"),
        pytest.param(EXCERPT + "failures = 0\n", "printed 2 times", id="twice"),
    ],
)
def test_bad_output_fails(text, message):
    with pytest.raises(run.BenchError, match=message):
        run.figure(text, "failures", FINISHED)


def write_bench(tmp_path, body):
    path = tmp_path / "bench_tb.sv"
    path.write_text(f"module bench_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return path


def test_reset_figure_from_a_real_run(capsys):
    assert run.run("reset") >= 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("unknown_outputs =")] == [printed[-1]]


@pytest.mark.parametrize(
    "body, message",
    [
        pytest.param("    $display(\"reset test finished after 1 cycles\")", "iverilog failed", id="syntax"),
        pytest.param("    $fatal(1);", "vvp ended with code", id="fatal"),
        pytest.param("    $display(\"unknown_outputs = 0\");\n    $finish;", "did not reach its end", id="unfinished"),
    ],
)
def test_broken_bench_fails(tmp_path, monkeypatch, body, message):
    bench = write_bench(tmp_path, body)
    monkeypatch.setitem(run.BENCHES, "reset", (False, str(bench), "unknown_outputs", "reset test finished after"))
    monkeypatch.setattr(run, "BUILD", tmp_path / "build")
    with pytest.raises(run.BenchError, match=message):
        run.run("reset")
