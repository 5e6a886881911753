"""Known answers for the gate-netlist converter and the power bench's rest states."""

from pathlib import Path

import pytest

from simtrode import gates, power_bench
from simtrode.model_bench import BenchError

CASES = Path(__file__).parent / "cases" / "gates"


def convert(name):
    return gates.convert((CASES / name).read_text(), (CASES / "cells.spice").read_text())


def test_ports_bit_by_bit_then_supplies():
    text, counts = convert("netlist.v")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split() == [".subckt", "tiny", "clk", "rst_n", "a_0", "a_1", "y", "q", "VDD", "VSS"]
    assert counts == {"sg13g2_nand2_1": 2, "sg13g2_dfrbpq_1": 1}


def test_pins_in_the_cells_order_with_assigns_and_constants():
    text, _ = convert("netlist.v")
    instances = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    # nand2: Y A B VDD VSS
    assert instances["Xn1"] == ["n000", "a_0", "a_1", "VDD", "VSS", "sg13g2_nand2_1"]
    assert instances["Xn2"] == ["y", "n000", "VDD", "VDD", "VSS", "sg13g2_nand2_1"]
    # the flip-flop's Q is the port q, joined to it by the assign: Q CLK D RESET_B VDD VSS
    assert instances["Xstate__DFF_PN0"] == ["q", "clk", "y", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1"]


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "sg13g2_inv_9 is not in the kit's cell netlists"),
    ("open_pin.v", "leaves pin B open"),
    ("constant_port.v", "ports tied to a constant"),
])
def test_netlists_it_cannot_read_fail_clearly(case, message):
    with pytest.raises(gates.GatesError, match=message):
        convert(case)


FLOPS = "\n".join([
    "Xready__DFF_PN0 ready gated_clk n003 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xtrim_3___DFFE_PN1P n004 gated_clk n035 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xshort_sample__DFF_PN0 short_sample clk short_req rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_ahead_0___DFF_PN0 requested_ahead_0 gated_clk n020 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_ahead_1___DFF_PN0 requested_ahead_1 gated_clk n021 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_ahead_2___DFF_PN0 requested_ahead_2 gated_clk n022 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_ahead_3___DFF_PN0 requested_ahead_3 gated_clk n023 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_delayed_0___DFF_PN0 requested_delayed_0 gated_clk n010 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xrequested_delayed_1___DFF_PN0 requested_delayed_1 gated_clk n011 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xsw_short__DFFE_PN0P sw_short gated_clk n012 rst_n VDD VSS sg13g2_dfrbpq_1",
    "Xn553 n082 ready VDD VSS sg13g2_inv_1",
])


def test_open_state_sets_ready_alone():
    assert power_bench.rest_state(FLOPS, 1.2) == [
        ".ic v(xlogic.xready__dff_pn0.net5)=1.2",
        ".ic v(xlogic.xtrim_3___dffe_pn1p.net5)=0",
        ".ic v(xlogic.xshort_sample__dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_ahead_0___dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_ahead_1___dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_ahead_2___dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_ahead_3___dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_delayed_0___dff_pn0.net5)=0",
        ".ic v(xlogic.xrequested_delayed_1___dff_pn0.net5)=0",
        ".ic v(xlogic.xsw_short__dffe_pn0p.net5)=0",
    ]


def test_shorting_state_sets_the_held_request():
    assert power_bench.rest_state(FLOPS, 1.2, power_bench.SHORTING) == [
        ".ic v(xlogic.xready__dff_pn0.net5)=1.2",
        ".ic v(xlogic.xtrim_3___dffe_pn1p.net5)=0",
        ".ic v(xlogic.xshort_sample__dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_ahead_0___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_ahead_1___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_ahead_2___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_ahead_3___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_delayed_0___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xrequested_delayed_1___dff_pn0.net5)=1.2",
        ".ic v(xlogic.xsw_short__dffe_pn0p.net5)=1.2",
    ]


def test_rest_state_refuses_unknown_state():
    with pytest.raises(BenchError, match="not one"):
        power_bench.rest_state("Xa n1 clk d rst VDD VSS sg13g2_dfrbpq_1", 1.2)
    with pytest.raises(BenchError, match="'sw_short', not one"):
        power_bench.rest_state(FLOPS.replace("sw_short gated_clk", "n013 gated_clk"), 1.2,
                               power_bench.SHORTING)
    with pytest.raises(BenchError, match="sg13g2_dlhq_1"):
        power_bench.rest_state("Xready ready clk d rst VDD VSS sg13g2_dfrbpq_1\n"
                               "Xl q d g VDD VSS sg13g2_dlhq_1", 1.2)


@pytest.mark.parametrize("state, shorting, figures, message", [
    ("open", 0, {"ready_low": 0.3}, "ready fell"),
    ("open", 0, {"short_high": 1.2}, "sw_short rose"),
    ("shorting", 1, {"short_low": 0.0}, "sw_short fell"),
    ("shorting", 1, {"gated_clk_high": 0.8}, "clock gate opened in the shorting state"),
])
def test_a_logic_that_leaves_its_rest_state_fails(state, shorting, figures, message):
    kept = {"ready_low": 1.2, "gated_clk_high": 0.0, "short_low": 1.2 * shorting, "short_high": 1.2 * shorting}
    power_bench.kept_state(state, kept, shorting, 1.2)
    with pytest.raises(BenchError, match=message):
        power_bench.kept_state(state, {**kept, **figures}, shorting, 1.2)


def test_printed_figures_are_read_and_missing_ones_named():
    text = "logic_idle          =  3.3e-07 from= 2e-07 to= 2.2e-06\nlogic_uw = 3.318730e-01\nready_low = 1.2\n"
    assert power_bench.printed(text, ("logic_uw", "ready_low"), "deck") == {"logic_uw": 0.331873, "ready_low": 1.2}
    with pytest.raises(BenchError, match="printed no gated_clk_high"):
        power_bench.printed(text, ("logic_uw", "gated_clk_high"), "deck")
