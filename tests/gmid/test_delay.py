"""Gate-delay tables of the unit inverter and NAND gates."""

import numpy as np
import pytest

from gmid import delay, kit
from gmid.delay import EDGES, FANOUTS, GATES, gate_delay
from gmid.lookup import TableError

FANOUT_SWEEP = np.linspace(FANOUTS[0], FANOUTS[-1], 29)


@pytest.mark.parametrize("corner", kit.CORNERS)
@pytest.mark.parametrize("gate", GATES)
def test_delay_grows_with_fanout(corner, gate):
    for edge in EDGES:
        delays = gate_delay(corner, gate, FANOUT_SWEEP, edge)
        assert np.all(delays > 0), f"{gate} {edge} at {corner}"
        assert np.all(np.diff(delays) > 0), f"{gate} {edge} at {corner}"


@pytest.mark.parametrize("gate", GATES)
def test_ss_slower_than_ff(gate):
    for edge in EDGES:
        assert np.all(gate_delay("ss", gate, FANOUT_SWEEP, edge) > gate_delay("ff", gate, FANOUT_SWEEP, edge)), edge


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_nand2_slower_than_inv(corner):
    for edge in EDGES:
        nand2 = gate_delay(corner, "nand2", FANOUT_SWEEP, edge)
        inverter = gate_delay(corner, "inv", FANOUT_SWEEP, edge)
        assert np.all(nand2 > inverter), edge


def test_nodes_come_back_exactly():
    record = delay.load("tt")
    for index, fanout in enumerate(FANOUTS):
        assert gate_delay("tt", "inv", fanout, "rise") == record["gates"]["inv"]["rise"][index]
        assert gate_delay("tt", "nand2", fanout, "fall") == record["gates"]["nand2"]["fall"][index]
    assert isinstance(gate_delay("tt", "inv", 3), float)


# missing and garbled tables
def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=r"not found.*make tables"):
        gate_delay("tt", "inv", 2, root=tmp_path)


def test_garbled_table(tmp_path):
    path = delay.table_path("tt", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(delay.table_path("tt").read_text()[:200])
    with pytest.raises(TableError, match=r"garbled.*make tables"):
        gate_delay("tt", "inv", 2, root=tmp_path)


# bad arguments
def test_fanout_out_of_range():
    for fanout in (0.5, FANOUTS[-1] + 1, [2.0, 16.0]):
        with pytest.raises(ValueError, match="outside the table's range"):
            gate_delay("tt", "inv", fanout)


def test_unknown_names():
    with pytest.raises(ValueError, match="unknown gate"):
        gate_delay("tt", "nor2", 2)
    with pytest.raises(ValueError, match="unknown edge"):
        gate_delay("tt", "inv", 2, "both")
    with pytest.raises(ValueError, match="unknown corner"):
        gate_delay("typical", "inv", 2)


@pytest.mark.parametrize("corner", ("ss", "ff"))
@pytest.mark.parametrize("gate", ("inv", "nand2", "nand3"))
def test_hvt_gates_rise_slower_and_fall_alike(corner, gate):
    standard = gate_delay(corner, gate, FANOUT_SWEEP, "rise")
    high = gate_delay(corner, gate + "_hvt", FANOUT_SWEEP, "rise")
    assert np.all(high > 1.1 * standard)
    falls = gate_delay(corner, gate + "_hvt", FANOUT_SWEEP, "fall") / gate_delay(corner, gate, FANOUT_SWEEP, "fall")
    assert np.all(np.abs(falls - 1) < 0.25)
