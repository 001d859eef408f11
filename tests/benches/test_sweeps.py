import pytest

from benches.sweeps import FIGURES, RecordError, figures, run_figures

LOG = """Note: Compatibility modes selected: hs a
lead_ns = 2
served_edge = 2
errors = 3
wake_read_ns = 14.6849
errors = 0
s1                  =  1.800000e+00
"""


def test_known_figures():
    found = figures(LOG, FIGURES["wake"])
    assert found == {"lead_ns": 2.0, "served_edge": 2.0, "wake_read_ns": 14.6849, "errors": 0.0}


def test_last_value_wins_whichever_order():
    assert figures("errors = 0\nerrors = 5\n", ["errors"]) == {"errors": 5.0}
    assert figures("errors = 5\nerrors = 0\n", ["errors"]) == {"errors": 0.0}


def test_names_not_asked_for_are_ignored():
    assert figures(LOG, ["kick_mv"]) == {}


def test_garbled_value_fails():
    with pytest.raises(RecordError):
        figures("wake_read_ns = 1.2.3ns\n", ["wake_read_ns"])


def test_run_folder_missing_a_figure(tmp_path):
    (tmp_path / "run.log").write_text("lead_ns = 4\nserved_edge = 1\n")
    found, missing = run_figures(tmp_path, "wake")
    assert found == {"lead_ns": 4.0, "served_edge": 1.0}
    assert missing == ["wake_read_ns", "errors"]


def test_post_log_is_read(tmp_path):
    (tmp_path / "run.log").write_text("vvss_mv = 323.4\nunheld_cells = 0\n")
    (tmp_path / "post.log").write_text("snm_mv = 639.9\n")
    found, missing = run_figures(tmp_path, "hold")
    assert found == {"vvss_mv": 323.4, "unheld_cells": 0.0, "snm_mv": 639.9}
    assert missing == []


def test_run_folder_without_log_fails(tmp_path):
    with pytest.raises(RecordError):
        run_figures(tmp_path, "read")
