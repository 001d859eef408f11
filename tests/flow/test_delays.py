import pytest

from flow.delays import (PREDECODE_FIGURES, REGISTER_FIGURE, TIMER_FIGURES, DelayError, measures, predecode_deck,
                         sdc_lines, timer_deck)
from gmid import kit

LOG = """
timer_rise          =  1.071398e-09 targ=  1.617e-08 trig=  1.510e-08
timer_fall          =  1.295050e-09 targ=  2.149e-08 trig=  2.020e-08
Note: Simulation executed from .control section
"""


def test_measures_read_each_delay_once():
    assert measures(LOG, ["timer_rise", "timer_fall"]) == pytest.approx({"timer_rise": 1.071398e-9,
                                                                         "timer_fall": 1.295050e-9})


@pytest.mark.parametrize("text, message", [
    pytest.param(LOG.replace("timer_fall", "timer_fell"), "no 'timer_fall", id="missing"),
    pytest.param(LOG + "timer_rise = 1.1e-09\n", "printed 2 times", id="twice"),
    pytest.param(LOG.replace("1.295050e-09", "-1.295050e-09"), "not a delay", id="negative"),
    pytest.param(LOG.replace("1.295050e-09", "1.295050e+01"), "not a delay", id="seconds"),
])
def test_bad_measures_fail(text, message):
    with pytest.raises(DelayError, match=message):
        measures(text, ["timer_rise", "timer_fall"])


def test_constraint_lines_in_ns_with_the_slower_predecode_line():
    slow = {name: 1e-9 for name in TIMER_FIGURES} | {"timer_rise": 1.0714e-9}
    slow |= {name: 0.2e-9 for name in PREDECODE_FIGURES} | {"line_rise_up": 0.343e-9}
    fast = {name: 0.5e-9 for name in TIMER_FIGURES} | {name: 0.1e-9 for name in PREDECODE_FIGURES}
    fast |= {"line_fall_down": 0.178e-9}
    slow[REGISTER_FIGURE], fast[REGISTER_FIGURE] = 0.48e-9, 0.23e-9
    lines = sdc_lines({"slow": slow, "fast": fast})
    assert lines[0] == "set timer_rise [dict create slow 1.071 fast 0.500]"
    assert lines[-2] == "set predecode [dict create slow 0.343 fast 0.178]"
    assert lines[-1].endswith("slow 0.480 fast 0.230")
    assert len(lines) == len(TIMER_FIGURES) + 2


def test_decks_put_the_timer_behind_the_clock_root():
    deck = timer_deck(kit.corner("ss"))
    assert "XROOT CLK 0 0 VDD VDD CLKT sky130_fd_sc_hd__clkbuf_16" in deck
    assert "XT CLKT SLEEP" in deck
    assert deck.count("sky130_fd_sc_hd__dfrtp_1") == 20
    assert deck.count("sky130_fd_sc_hd__dlrtn_1") == 3
    assert deck.count("sky130_fd_sc_hd__dlrtp_1") == 1
    assert "XWAKE SLEEP_LATE WAKE_DONE 0 0 VDD VDD WAKE_NEXT sky130_fd_sc_hd__nor2b_2" in deck
    assert "XFOOTER AWAKE SLEEP 0 0 VDD VDD FOOTER_GATE sky130_fd_sc_hd__nand2b_2" in deck
    assert ".temp -40" in deck
    decoder = predecode_deck(kit.corner("ff"))
    assert decoder.count("sky130_fd_sc_hd__dfrtp_1") == 4
    assert "VDD VDD 0 1.98" in decoder
