import numpy as np
import pytest

from benches.datasheet_plots import block_table, figure, read_traces, read_window, rising_edges, worst_sample

RECORD = """# Sleep current by block

## Before

| Block | sleep at ff (nA) | idle at ff (nA) |
|---|---:|---:|
| array | 1103 | 1689 |

## After

| Block | sleep at ff (nA) | idle at ff (nA) | sleep at tt (nA) | idle at tt (nA) |
|---|---:|---:|---:|---:|
| array | 11.61 | 19.61 | 1.397 | 1.978 |
| timer | 28.4 | 37.34 | 0.4883 | 7.357 |
| whole macro | 82.48 | 144.9 | 5.403 | 35.65 |
| sleep over idle | 56.9 % |  | 15.2 % | |
| VVSS in sleep (mV) | 370.2 |  | 263.1 | |
"""


def test_traces_pair_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 1.8 0 0.0\n1e-9 0.9 1e-9 0.5\n")
    time, traces = read_traces(path, ["CLK", "Q0"])
    assert list(time) == [0, 1e-9]
    assert list(traces["CLK"]) == [1.8, 0.9]
    assert list(traces["Q0"]) == [0.0, 0.5]


def test_traces_wrong_count_or_missing(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 1.8 0 0.0\n")
    with pytest.raises(ValueError):
        read_traces(path, ["CLK", "Q0", "SE"])
    with pytest.raises(FileNotFoundError):
        read_traces(tmp_path / "none.txt", ["CLK"])


def test_figure_takes_the_last_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("current_ua = 0.5\nidle_ua = 2\ncurrent_ua = 0.0868925\n")
    assert figure(log, "current_ua") == pytest.approx(0.0868925)
    with pytest.raises(ValueError):
        figure(log, "ratio_pct")


def test_worst_sample_in_both_orders(tmp_path):
    for rows in (["tt sample 1,636.0", "fs sample 2,303.5"], ["fs sample 2,303.5", "tt sample 1,636.0"]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        + "".join(f"hold_margin,{row},mV,schematic\n" for row in rows)
                        + "read_margin,sf sample 1,100.0,mV,schematic\n")
        assert worst_sample(path, "hold_margin") == ("fs sample 2", 303.5)
    with pytest.raises(ValueError):
        worst_sample(path, "sleep_current")


def test_block_table_reads_the_named_section(tmp_path):
    path = tmp_path / "record.md"
    path.write_text(RECORD)
    table = block_table(path, "After")
    assert table == {"array": {"ff": 11.61, "tt": 1.397}, "timer": {"ff": 28.4, "tt": 0.4883}}
    assert block_table(path, "Before") == {"array": {"ff": 1103.0}}
    with pytest.raises(ValueError):
        block_table(path, "During")


def clock(edges, stop=40e-9, step=0.05e-9, vdd=1.8):
    """A clock trace high for 5 ns from each edge, with 100 ps ramps."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / 0.1e-9, 0, 1) * np.clip((edge + 5e-9 - time) / 0.1e-9 + 1, 0, 1))
    return time, level * vdd


def test_rising_edges_at_half_swing():
    time, trace = clock([6e-9, 16e-9, 26e-9])
    assert rising_edges(time, trace) == pytest.approx([6.05e-9, 16.05e-9, 26.05e-9], abs=2e-12)


@pytest.mark.parametrize("edges", [(6e-9, 16e-9, 26e-9), (10e-9, 20e-9, 30e-9)])
def test_read_window_follows_the_second_edge(edges):
    time, trace = clock(edges)
    kept = time[read_window(time, trace)]
    assert kept.min() == pytest.approx(edges[1] + 0.05e-9 - 2e-9, abs=0.06e-9)
    assert kept.max() == pytest.approx(edges[1] + 0.05e-9 + 8e-9, abs=0.06e-9)


def test_read_window_needs_two_edges():
    time, trace = clock([6e-9])
    with pytest.raises(ValueError):
        read_window(time, trace)
