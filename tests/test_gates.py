"""Known answers for the gate-netlist converter and the power bench's rest states."""

from pathlib import Path

import pytest

from simtrode import gates, power_bench
from simtrode.model_bench import BenchError

CASES = Path(__file__).parent / "cases" / "gates"


def convert(name):
    return gates.convert(*((CASES / file).read_text() for file in (name, "cells.v", "cells.spice")))


def test_ports_bit_by_bit_then_supplies():
    text, counts = convert("netlist.spice")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split() == [".subckt", "tiny", "clk", "rst_n", "en", "a.0", "a.1", "y", "q", "z", "VDD", "VSS"]
    assert counts == {"sg13g2_nand2_1": 2, "sg13g2_dfrbpq_1": 1, "sg13g2_slgcp_1": 1}


def test_pins_in_the_subcircuits_order_with_supplies():
    text, _ = convert("netlist.spice")
    elements = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "XV"}
    # nand2: Y A B VDD VSS, its B tied high
    assert elements["X2"] == ["y", "_000_", "VDD", "VDD", "VSS", "sg13g2_nand2_1"]
    # the clock gate's model has GATE before CLK, its subcircuit GCLK CLK GATE SCE VDD VSS
    assert elements["X1"] == ["gated", "clk", "en", "VSS", "VDD", "VSS", "sg13g2_slgcp_1"]
    assert elements["X0"] == ["state_0_", "gated", "y", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    # assigns stay 0 V sources
    assert elements["V0"] == ["state_0_", "q", "DC", "0"]
    assert elements["V1"] == ["VSS", "z", "DC", "0"]


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.spice", "sg13g2_inv_9 is not in the kit's cell netlists"),
    ("open_pin.spice", "leaves pin B open"),
    ("pin_count.spice", "has 2 nodes for 3 pins"),
    ("top_module.spice", "outside a subcircuit"),
    ("case_fold.spice", "Net1 and net1 are one node"),
])
def test_netlists_it_cannot_read_fail_clearly(case, message):
    with pytest.raises(gates.GatesError, match=message):
        convert(case)


FLOPS = "\n".join([
    "X12 ready clk _0003_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X3 trim_code.3 gated_clk _0014_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X40 short_sample clk short_req rst_n VDD VSS sg13g2_dfrbpq_1",
    "X69 requested_ahead_0_ gated_clk requested_ahead_2_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X68 requested_ahead_1_ gated_clk requested_ahead_3_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X67 requested_ahead_2_ gated_clk requested_0_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X66 requested_ahead_3_ gated_clk requested_1_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X70 requested_delayed_0_ gated_clk _0020_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X71 requested_delayed_1_ gated_clk _0021_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X88 sw_short gated_clk _0012_ rst_n VDD VSS sg13g2_dfrbpq_1",
    "X553 _0082_ ready VDD VSS sg13g2_inv_1",
])


def test_open_state_sets_ready_alone():
    assert power_bench.rest_state(FLOPS, 1.2) == [
        ".ic v(xlogic.x12.net5)=1.2",
        ".ic v(xlogic.x3.net5)=0",
        ".ic v(xlogic.x40.net5)=0",
        ".ic v(xlogic.x69.net5)=0",
        ".ic v(xlogic.x68.net5)=0",
        ".ic v(xlogic.x67.net5)=0",
        ".ic v(xlogic.x66.net5)=0",
        ".ic v(xlogic.x70.net5)=0",
        ".ic v(xlogic.x71.net5)=0",
        ".ic v(xlogic.x88.net5)=0",
    ]


def test_shorting_state_sets_the_held_request():
    assert power_bench.rest_state(FLOPS, 1.2, power_bench.SHORTING) == [
        ".ic v(xlogic.x12.net5)=1.2",
        ".ic v(xlogic.x3.net5)=0",
        ".ic v(xlogic.x40.net5)=1.2",
        ".ic v(xlogic.x69.net5)=1.2",
        ".ic v(xlogic.x68.net5)=1.2",
        ".ic v(xlogic.x67.net5)=1.2",
        ".ic v(xlogic.x66.net5)=1.2",
        ".ic v(xlogic.x70.net5)=1.2",
        ".ic v(xlogic.x71.net5)=1.2",
        ".ic v(xlogic.x88.net5)=1.2",
    ]


def test_rest_state_refuses_unknown_state():
    with pytest.raises(BenchError, match="not one"):
        power_bench.rest_state("Xa n1 clk d rst VDD VSS sg13g2_dfrbpq_1", 1.2)
    with pytest.raises(BenchError, match="'sw_short', not one"):
        power_bench.rest_state(FLOPS.replace("sw_short gated_clk", "_0013_ gated_clk"), 1.2,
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
