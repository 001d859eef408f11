"""Known butterflies for the hold margin measurement."""

import numpy as np
import pytest

from benches.snm import ButterflyError, lobe_squares, main, read_butterfly, snm

SUPPLY = 1.8


def step(sweep, trip):
    return np.where(sweep < trip, SUPPLY, 0.0)


def test_ideal_inverters_give_half_the_supply():
    sweep = np.linspace(0, SUPPLY, 1801)
    assert snm(sweep, step(sweep, 0.9), step(sweep, 0.9)) == pytest.approx(0.9, abs=0.005)


def test_unequal_trip_points_in_both_orders():
    sweep = np.linspace(0, SUPPLY, 1801)
    first, second = step(sweep, 0.8), step(sweep, 1.0)
    lobes = lobe_squares(sweep, first, second)
    assert sorted(lobes) == pytest.approx([0.8, 1.0], abs=0.005)
    first, second = step(sweep, 0.6), step(sweep, 0.9)
    assert snm(sweep, first, second) == pytest.approx(0.6, abs=0.005)
    assert snm(sweep, second, first) == pytest.approx(0.6, abs=0.005)


def test_linear_inverters_match_the_closed_form():
    # gain -2 about mid-supply: lobe corner at (0.6, 1.8), so the square is 0.6 V less the overlap
    sweep = np.linspace(0, SUPPLY, 3601)
    curve = np.clip(SUPPLY / 2 - 2 * (sweep - SUPPLY / 2), 0, SUPPLY)
    margin = snm(sweep, curve, curve)
    assert 0.3 < margin < 0.6
    assert snm(sweep, curve * 0.5 + 0.45, curve) < margin


def test_monostable_cell_has_no_margin():
    sweep = np.linspace(0, SUPPLY, 1801)
    assert snm(sweep, step(sweep, 0.2), step(sweep, 1.7)) == pytest.approx(0.1, abs=0.005)
    weak = np.clip(1.35 - 0.5 * sweep, 0, SUPPLY)
    assert snm(sweep, weak, weak) == 0.0


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(ButterflyError, match="no butterfly data"):
        read_butterfly(tmp_path / "butterfly.txt")
    (tmp_path / "butterfly.txt").write_text("0 1.8 0\nnot numbers\n")
    with pytest.raises(ButterflyError, match="unreadable"):
        read_butterfly(tmp_path / "butterfly.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "snm:" in capsys.readouterr().err


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    sweep = np.linspace(0, SUPPLY, 361)
    rows = np.column_stack([sweep, step(sweep, 0.8), sweep, step(sweep, 0.8)])
    np.savetxt(tmp_path / "butterfly.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(800, abs=6)
