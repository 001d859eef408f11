"""Reading the block runs into model parameters."""

import numpy as np
import pytest

from model import params
from model.params import BlockRunError

WORDLINE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
clk_rise            =  1.005000e-08
clkd_rise           =  1.069000e-08
clk_fall            =  1.505000e-08
clkd_fall           =  1.565000e-08
clk_rise2           =  2.005000e-08
clkd_rise2          =  2.069000e-08
clk_fall2           =  2.505000e-08
clkd_fall2          =  2.565000e-08
drwl_rise           =  1.124000e-08
drwl_fall           =  1.595000e-08
rwl_rise            =  1.125000e-08
se_rise             =  1.169000e-08
ract_rise           =  1.134000e-08
ract_fall           =  1.635000e-08
dwwl_rise           =  2.126000e-08
dwwl_fall           =  2.597000e-08
wact_rise           =  2.136000e-08
wact_fall           =  2.637000e-08
sleep_fall          =  2.050000e-09
wake_rise           =  4.550000e-09
sleep_rise          =  2.905000e-08
wake_fall           =  2.915000e-08
"""


def test_figures_read_a_log():
    figure = params.figures(WORDLINE_LOG, params.WORDLINE_FIGURES)
    assert figure["clk_rise"] == pytest.approx(10.05e-9)
    assert figure["wake_fall"] == pytest.approx(29.15e-9)


def test_a_missing_failed_or_garbled_figure_fails():
    with pytest.raises(BlockRunError, match="se_rise missing"):
        params.figures(WORDLINE_LOG.replace("se_rise ", "se_ris "), params.WORDLINE_FIGURES)
    with pytest.raises(BlockRunError, match="se_rise is 'failed'"):
        params.figures(WORDLINE_LOG.replace("1.169000e-08", "failed"), params.WORDLINE_FIGURES)
    with pytest.raises(BlockRunError, match="not a number"):
        params.figures(WORDLINE_LOG.replace("1.169000e-08", "1.1.69e-08"), params.WORDLINE_FIGURES)
    with pytest.raises(BlockRunError, match="printed twice"):
        params.figures(WORDLINE_LOG + "se_rise = 1e-9\n", params.WORDLINE_FIGURES)


def test_wordline_terms_have_known_values():
    terms = params.wordline_terms(params.figures(WORDLINE_LOG, params.WORDLINE_FIGURES))
    assert terms["T_CLKD_RISE"] == pytest.approx(0.64e-9)
    assert terms["T_RWL_RISE"] == pytest.approx(0.55e-9)
    assert terms["T_SENSE_ENABLE"] == pytest.approx(0.45e-9)
    assert terms["T_WWL_RISE"] == pytest.approx(0.57e-9)
    assert terms["T_ACTIVE_FALL"] == pytest.approx(0.40e-9)
    assert terms["T_WAKE_DONE"] == pytest.approx(2.5e-9)
    assert terms["T_WAKE_RELEASE"] == pytest.approx(0.1e-9)
    params.positive(terms, "wordline")


def test_a_swapped_edge_fails():
    swapped = WORDLINE_LOG.replace("clk_rise            =  1.005000e-08", "clk_rise            =  1.069000e-08")
    swapped = swapped.replace("clkd_rise           =  1.069000e-08", "clkd_rise           =  1.005000e-08")
    terms = params.wordline_terms(params.figures(swapped, params.WORDLINE_FIGURES))
    with pytest.raises(BlockRunError, match="T_CLKD_RISE"):
        params.positive(terms, "wordline")


def test_the_slower_read_sets_the_sense_terms():
    figure = {"rwl_rise0": 3.8e-9, "se_rise0": 4.3e-9, "rbl_low": 4.1e-9, "datan_rise": 4.9e-9, "q_fall": 5.2e-9,
              "pre_fall": 8.9e-9, "rbl_restored": 9.6e-9, "wwl_rise": 13.8e-9, "cell_flip": 14.0e-9,
              "se_rise1": 24.3e-9, "datan_fall": 24.7e-9, "q_rise": 25.1e-9}
    terms = params.column_terms(figure)
    assert terms["T_SENSE"] == pytest.approx(0.6e-9)
    assert terms["T_OUTPUT"] == pytest.approx(0.3e-9)
    assert terms["T_BITLINE"] == pytest.approx(0.3e-9)
    assert terms["T_PRECHARGE"] == pytest.approx(0.7e-9)
    assert terms["T_WRITE"] == pytest.approx(0.2e-9)
    figure["q_rise"] = 25.4e-9
    terms = params.column_terms(figure)
    assert terms["T_SENSE"] == pytest.approx(0.4e-9)
    assert terms["T_OUTPUT"] == pytest.approx(0.7e-9)


def test_log_errors_fail():
    params.check_log("Warning: redefinition of .subckt timer_inv, ignored\nclk_rise = 1e-8\n", "run")
    for line in ("Error: no such vector v(se)", "Warning : IC on non-existent node xcol.xcell0_q",
                 "doAnalyses: TRAN:  Timestep too small", "se_rise = failed",
                 "meas tran se_rise when v(se)=half rise=1 failed!"):
        with pytest.raises(BlockRunError):
            params.check_log(f"clk_rise = 1e-8\n{line}\n", "run")


# VVSS in sleep

def clamp_and_array(volts):
    """An array that leaks less as VVSS rises, against a clamp that conducts more."""
    column = 2e-9 * np.exp(-volts / 0.2)
    footer = 4e-8 * (volts / 0.3) ** 2
    return column, footer


def test_the_sleep_level_is_where_the_currents_meet():
    volts = np.arange(0.0, 0.9001, 0.01)
    column, footer = clamp_and_array(volts)
    level = params.retention_level(volts, column, footer)
    fine = np.linspace(0, 0.9, 90001)
    column_fine, footer_fine = clamp_and_array(fine)
    exact = fine[np.argmin(abs(16 * column_fine - footer_fine))]
    assert level == pytest.approx(exact, abs=2e-3)
    assert params.retention_level(volts, column, footer, columns=32) > level + 0.02


def test_no_crossing_or_a_falling_sweep_fails():
    volts = np.arange(0.0, 0.9001, 0.01)
    column, footer = clamp_and_array(volts)
    with pytest.raises(BlockRunError, match="leaks more"):
        params.retention_level(volts, column * 1e6, footer)
    with pytest.raises(BlockRunError, match="clamp draws more"):
        params.retention_level(volts, column, footer + 1e-6)
    with pytest.raises(BlockRunError, match="does not rise"):
        params.retention_level(volts[::-1], column, footer)


def test_the_charge_of_a_linear_capacitor():
    capacitance = 1.5e-13
    time = np.linspace(0, 3.5e-9, 3501)
    volts = np.clip(0.9 - (time - 0.5e-9) * 0.3e9, 0, 0.9)
    current = capacitance * -np.gradient(volts, time)
    charge = params.released_charge(time, volts, current, 0.3)
    assert charge == pytest.approx(capacitance * 0.3, rel=0.01)
    with pytest.raises(BlockRunError, match="never falls"):
        params.released_charge(time, volts, current, 0.95)


def test_wrdata_columns_are_read_and_a_short_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0 0 1e-9\n0.01 0.01 0.01 2e-9\n0.02 0.02 0.02 3e-9\n")
    scale, (volts, current) = params.read_columns(path, 2)
    assert list(scale) == [0, 0.01, 0.02]
    assert current[2] == pytest.approx(3e-9)
    with pytest.raises(BlockRunError, match="not 6 columns"):
        params.read_columns(path, 3)
    path.write_text("0 0 garbled 1\n")
    with pytest.raises(BlockRunError, match="cannot read"):
        params.read_columns(path, 2)
    with pytest.raises(BlockRunError, match="cannot read"):
        params.read_columns(tmp_path / "absent.txt", 2)


def test_the_parameter_file_names_every_term():
    names = [name for _, group in params.GROUPS for name in group]
    values = {name: (1e-9 if name.startswith("T_") else 2.5) for name in names}
    text = params.parameter_text(values, "tt, from a test")
    assert text.splitlines()[0] == "// tt, from a test"
    assert "localparam real T_CLKD_RISE = 1;" in text
    assert "localparam real I_LOGIC = 2.5;" in text
    del values["T_SENSE"]
    with pytest.raises(BlockRunError, match="T_SENSE"):
        params.parameter_text(values, "tt")


def test_the_corner_comes_from_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockRunError, match="SIGNOFF_CORNER"):
        params.Corner.from_environment(tmp_path)


LOGIC = """.subckt ctrl CLK RST_N A Q CLKT VDD VSS
Xroot CLK VSS VSS VDD VDD CLKT sky130_fd_sc_hd__clkbuf_16
X_01_ CLKT A RST_N VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1
X_02_ CLKT A VSS VSS VDD VDD QX sky130_fd_sc_hd__dfxtp_1
Xlatch A CLKT RST_N VSS VSS VDD VDD QL sky130_fd_sc_hd__dlrtn_1
X_03_ Q QX VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
.ends ctrl
"""


def test_the_logic_clock_loads_and_uncleared_registers_are_found():
    assert params.clock_loads(LOGIC) == [
        "XLOGICXroot CLK 0 0 VDD VDD CLKT sky130_fd_sc_hd__clkbuf_16",
        "XLOGICX_01_ CLKT 0 VDD 0 0 VDD VDD LOGICX_01_ sky130_fd_sc_hd__dfrtp_1",
        "XLOGICX_02_ CLKT 0 0 0 VDD VDD LOGICX_02_ sky130_fd_sc_hd__dfxtp_1",
        "XLOGICXlatch 0 CLKT VDD 0 0 VDD VDD LOGICXlatch sky130_fd_sc_hd__dlrtn_1",
    ]
    assert params.flops(LOGIC) == ["x_02_"]
    with pytest.raises(BlockRunError, match="sky130_fd_sc_hd__dfbbp_1"):
        params.clock_loads(LOGIC.replace("dfxtp_1", "dfbbp_1"))
    with pytest.raises(BlockRunError, match="pin other than its clock"):
        params.clock_loads(LOGIC.replace("Xlatch A CLKT", "Xlatch CLKT A"))
    with pytest.raises(BlockRunError, match="not by a clock root on CLK"):
        params.clock_loads(LOGIC.replace("Xroot CLK", "Xroot CLK_GATED"))
    with pytest.raises(BlockRunError, match="not only the clock root"):
        params.clock_loads(LOGIC.replace("X_02_ CLKT", "X_02_ CLK"))
    with pytest.raises(BlockRunError, match="not one"):
        params.clock_loads(LOGIC.replace("Xroot", "Xroot CLK VSS VSS VDD VDD CLKT sky130_fd_sc_hd__clkbuf_16\nXroot2"))
    with pytest.raises(BlockRunError, match="clocks nothing"):
        params.clock_loads(LOGIC.replace("CLKT A", "CLKX A").replace("A CLKT", "A CLKX"))


def write_sweep(folder, level=0.3):
    volts = np.arange(0.0, 0.9001, 0.01)
    column_vvss = 1e-9 * np.ones_like(volts)
    footer_vvss = 16e-9 * volts / level
    column_supply = 2e-9 + 1e-9 * volts
    footer_supply = 5e-12 * np.ones_like(volts)
    columns = [volts, column_vvss, footer_vvss, column_supply, footer_supply]
    np.savetxt(folder / "sweep.txt", np.column_stack([part for values in columns for part in (volts, values)]))
    time = np.linspace(0, 4e-9, 801)
    ramp = np.clip(0.9 - (time - 0.5e-9) * 0.3e9, 0, 0.9)
    current = 1e-13 * -np.gradient(ramp, time)
    np.savetxt(folder / "ramp.txt", np.column_stack([time, ramp, time, current]))


def test_the_sleep_terms_of_a_known_sweep(tmp_path):
    write_sweep(tmp_path)
    terms = params.sleep_terms(tmp_path)
    assert terms["V_VVSS_SLEEP"] == pytest.approx(0.3, abs=1e-6)
    assert terms["I_COLUMNS"] == pytest.approx(16 * 2.3, rel=1e-6)
    assert terms["I_FOOTER"] == pytest.approx(0.005, rel=1e-6)
    assert terms["I_CLAMP"] == pytest.approx(16.0, rel=1e-6)
    assert terms["C_ARRAY_VVSS"] == pytest.approx(16 * 1e-13, rel=0.01)
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(BlockRunError, match="cannot read"):
        params.sleep_terms(tmp_path)


def test_the_periphery_must_be_asleep():
    figure = {"logic_a": 1e-9, "timer_a": 2e-10, "decoder_a": 3e-10, "awake_levels": 1e-6}
    terms = params.periphery_terms(figure)
    assert terms == pytest.approx({"I_LOGIC": 1.0, "I_TIMER": 0.2, "I_DECODER": 0.3})
    figure["awake_levels"] = 1.8
    with pytest.raises(BlockRunError, match="not at the level"):
        params.periphery_terms(figure)


def test_the_footer_terms():
    figure = {"sleep_fall": 1.15e-9, "gate_rise": 1.40e-9, "vvss_low": 1.65e-9}
    assert params.footer_terms(figure, 0.26) == pytest.approx({"T_FOOTER_ON": 0.25e-9, "T_DISCHARGE": 0.25e-9})
    assert params.footer_terms(figure, 0.015)["T_DISCHARGE"] == 0.0


def small_column():
    """A flat column with one device on each line that the decks load."""
    ports = ([f"RWL_{word}" for word in range(16)] + [f"WWL_{word}" for word in range(16)]
             + "RBL WBL WBLB PRE_N WPRE_N SE WEN DIN Q VREF VDD VVSS VSS".split())
    lines = [".subckt column " + " ".join(ports)]
    for index, net in enumerate(["RWL_0", "RWL_5", "WWL_0", "WWL_5", "SE", "WEN"]):
        lines.append(f"X{index} VSS {net} xinner{index} VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15")
    for index, net in enumerate(["PRE_N", "WPRE_N"]):
        lines.append(f"X{index + 6} RBL {net} VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15")
    lines.append("Cw1 SE VSS 1e-15")
    return "\n".join(lines + [".ends column", ""])


@pytest.mark.skipif(not params.LOGIC.exists(), reason="the logic netlist is built by make logic")
def test_every_deck_is_built_on_the_corner(tmp_path):
    (tmp_path / "cells.spice").write_text(small_column())
    corner = params.Corner("ss", 1.62, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    decks = {"wordline": params.wordline_deck(corner), "column": params.column_deck(corner),
             "sleep": params.sleep_deck(corner), "periphery": params.periphery_deck(corner),
             "footer": params.footer_deck(corner, 0.25, 1.7e-12)}
    for name, text in decks.items():
        lines = text.splitlines()
        assert lines[0].startswith("smidge8t model:"), name
        assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"], name
        assert "set num_threads=1" in lines, name
        assert lines[-1] == ".end", name
    assert decks["wordline"].count(" SE VDD 0 load_se") == 16
    assert decks["wordline"].count(" RWL_5 VDD 0 load_rwl_5") == 16
    assert decks["column"].count(" SE VDD 0 load_se") == 15
    assert ".ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}" in decks["column"]
    assert decks["sleep"].count("RHOLD") == 17
    assert ".ic v(vvss)=0.25000" in decks["footer"]


def test_a_run_at_another_temperature_fails():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nclk_rise = 1e-8\n"
    params.check_log(log, "run", -40)
    with pytest.raises(BlockRunError, match="not at the corner's 100 C"):
        params.check_log(log, "run", 100)
    with pytest.raises(BlockRunError, match="ran at no C"):
        params.check_log("clk_rise = 1e-8\n", "run", 27)
