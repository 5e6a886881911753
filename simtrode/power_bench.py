"""The power bench: the channel and the logic's gate netlist, each simulated apart, idle_uw the
worse of the two rest states."""

import re
import sys
from pathlib import Path

from simtrode import measure
from simtrode.model_bench import BenchError, corner_parameters, environment, run_decks

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches" / "power.sp"
LOGIC = ROOT / "benches" / "power_logic.sp"
GATES = ROOT / "build" / "gates" / "simtrode_ctrl.spice"
LOGIC_INSTANCE = "xlogic"
READY = "ready"

# the flip-flops set in each rest state after the hold-off, named by their Q nets as write_spice
# writes them (requested_ahead[0] as requested_ahead_0_); a held short_req also sets its sampler,
# both stages of the request pipeline and the delayed request (SHORTING is 3) and sw_short
OPEN = (READY,)
SHORTING = (READY, "short_sample", "requested_ahead_0_", "requested_ahead_1_", "requested_ahead_2_",
            "requested_ahead_3_", "requested_delayed_0_", "requested_delayed_1_", "sw_short")
STATES = (("open", OPEN, 0), ("shorting", SHORTING, 1))

# the kit's reset flip-flops and the node of their slave latch, which follows Q
FLOPS = {
    "sg13g2_dfrbpq_1": "net5",
    "sg13g2_dfrbpq_2": "net5",
    "sg13g2_dfrbp_1": "net5",
    "sg13g2_dfrbp_2": "net5",
}
STATEFUL = re.compile(r"^sg13g2_(df|dl|sdf)")

CHANNEL_FIGURES = ("idle_uw", "idle_core_uw", "idle_rail_uw", "short_uw", "short_core_uw", "short_rail_uw",
                   "overhead_cath_uw", "overhead_anod_uw", "overhead_uw")
LOGIC_FIGURES = ("logic_uw", "ready_low", "gated_clk_high", "short_low", "short_high")


def compose(path, env, extra=()):
    """A deck with the corner's header and cells, its own lines, the corner's parameters after
    the deck's defaults, and any extra lines before its control section."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lowered = [line.strip().lower() for line in lines]
    if ".control" not in lowered:
        raise BenchError(f"{path}: no .control section")
    start = lowered.index(".control")
    return "\n".join([lines[0],
                      f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}",
                      *lines[1:start],
                      *corner_parameters(env["SIGNOFF_HEADER"]),
                      *extra,
                      *lines[start:], ""])


def rest_state(gates_text, vdd, high=OPEN):
    """.ic lines that set the flip-flops whose Q nets are named in high and every other
    flip-flop of the gate netlist to its reset state."""
    lines, found = [], {name: 0 for name in high}
    for line in gates_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell = words[-1]
        if cell in FLOPS:
            value = vdd if words[1] in found else 0.0
            if words[1] in found:
                found[words[1]] += 1
            lines.append(f".ic v({LOGIC_INSTANCE}.{words[0].lower()}.{FLOPS[cell]})={value:g}")
        elif STATEFUL.match(cell):
            raise BenchError(f"{words[0]}: the rest state of a {cell} is not known to this bench")
    for name, count in found.items():
        if count != 1:
            raise BenchError(f"the gate netlist has {count} flip-flops driving '{name}', not one")
    return lines


def kept_state(state, figures, shorting, vdd):
    """Fails when the logic left its rest state or its clock gate opened."""
    if figures["ready_low"] < 0.9 * vdd:
        raise BenchError(f"the logic left its {state} state: ready fell to {figures['ready_low']:.3f} V")
    if shorting and figures["short_low"] < 0.9 * vdd:
        raise BenchError(f"the logic left its {state} state: sw_short fell to {figures['short_low']:.3f} V")
    if not shorting and figures["short_high"] > 0.1 * vdd:
        raise BenchError(f"the logic left its {state} state: sw_short rose to {figures['short_high']:.3f} V")
    if figures["gated_clk_high"] > 0.1 * vdd:
        raise BenchError(f"the clock gate opened in the {state} state: its output reached "
                         f"{figures['gated_clk_high']:.3f} V")


def printed(text, names, deck):
    found = measure.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no " + ", ".join(missing))
    return {name: found[name] for name in names}


def kit_cells_present(gates_text, netlist):
    needed = {line.split()[-1] for line in gates_text.splitlines() if line.upper().startswith("X")}
    present = {match.lower() for match in
               re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}
    missing = sorted(cell for cell in needed if cell.lower() not in present)
    if missing:
        raise BenchError("the bench's cell list lacks kit cells of the gate netlist: " + ", ".join(missing))


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        if not GATES.is_file():
            raise BenchError(f"{GATES}: no gate netlist (make gates)")
        gates_text = GATES.read_text()
        kit_cells_present(gates_text, env["SIGNOFF_NETLIST"])

        # the three decks side by side
        decks = {"channel": compose(CHANNEL, env)}
        for state, high, shorting in STATES:
            extra = [f".param shorting={shorting}", *rest_state(gates_text, vdd, high)]
            decks[f"logic_{state}"] = compose(LOGIC, env, extra)
        texts = run_decks(folder, decks)
        channel = printed(texts["channel"], CHANNEL_FIGURES, "power.sp")
        logic = {}
        for state, _, shorting in STATES:
            logic[state] = printed(texts[f"logic_{state}"], LOGIC_FIGURES, "power_logic.sp")
            kept_state(state, logic[state], shorting, vdd)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rest = {
        "open": (channel["idle_uw"], channel["idle_core_uw"], channel["idle_rail_uw"]),
        "shorting": (channel["short_uw"], channel["short_core_uw"], channel["short_rail_uw"]),
    }
    totals = {state: rest[state][0] + logic[state]["logic_uw"] for state in rest}
    print(f"idle_uw = {max(totals.values()):.6g}")
    for state, (channel_uw, core_uw, rail_uw) in rest.items():
        print(f"{state}_uw = {totals[state]:.6g}")
        print(f"{state}_channel_uw = {channel_uw:.6g}")
        print(f"{state}_core_uw = {core_uw:.6g}")
        print(f"{state}_rail_uw = {rail_uw:.6g}")
        print(f"{state}_logic_uw = {logic[state]['logic_uw']:.6g}")
    for name in ("overhead_cath_uw", "overhead_anod_uw", "overhead_uw"):
        print(f"{name} = {channel[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
