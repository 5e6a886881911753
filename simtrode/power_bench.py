"""The power bench: the channel and the logic's gate netlist, each simulated apart.

The channel deck (benches/power.sp) gives the idle power of bias and keep-alive and the supply
power of code-31 phases. The logic deck (benches/power_logic.sp) runs the flow's synthesised
gate netlist on the kit's cell netlists in its idle state, with the 1 MHz clock running and its
clock gate shut. Both take the corner's models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The idle figure is their sum:

    idle_uw = channel idle (VDD and VSTIM) + logic idle (its own VDD, clock buffer included)

Run by signoff as a command bench; it exits non-zero when either simulation fails or the logic
leaves its idle state.
"""

import re
import sys
from pathlib import Path

from simtrode import measure
from simtrode.model_bench import BenchError, corner_parameters, environment, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches" / "power.sp"
LOGIC = ROOT / "benches" / "power_logic.sp"
GATES = ROOT / "build" / "gates" / "simtrode_ctrl.spice"
LOGIC_INSTANCE = "xlogic"
READY = "ready"

# the kit's reset flip-flops and the node of their slave latch, which follows Q
FLOPS = {
    "sg13g2_dfrbpq_1": "net5",
    "sg13g2_dfrbpq_2": "net5",
    "sg13g2_dfrbp_1": "net5",
    "sg13g2_dfrbp_2": "net5",
}
STATEFUL = re.compile(r"^sg13g2_(df|dl|sdf)")

CHANNEL_FIGURES = ("idle_uw", "idle_core_uw", "idle_rail_uw", "overhead_cath_uw", "overhead_anod_uw",
                   "overhead_uw")
LOGIC_FIGURES = ("logic_uw", "ready_low", "gated_clk_high")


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


def idle_state(gates_text, vdd):
    """.ic lines that set every flip-flop of the gate netlist to its reset state and ready high."""
    lines, ready = [], 0
    for line in gates_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell = words[-1]
        if cell in FLOPS:
            value = vdd if words[1] == READY else 0.0
            ready += words[1] == READY
            lines.append(f".ic v({LOGIC_INSTANCE}.{words[0].lower()}.{FLOPS[cell]})={value:g}")
        elif STATEFUL.match(cell):
            raise BenchError(f"{words[0]}: the idle state of a {cell} is not known to this bench")
    if ready != 1:
        raise BenchError(f"the gate netlist has {ready} flip-flops driving '{READY}', not one")
    return lines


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

        channel = printed(run_ngspice(folder, "channel", compose(CHANNEL, env)), CHANNEL_FIGURES, "power.sp")
        logic = printed(run_ngspice(folder, "logic", compose(LOGIC, env, idle_state(gates_text, vdd))),
                        LOGIC_FIGURES, "power_logic.sp")
        if logic["ready_low"] < 0.9 * vdd:
            raise BenchError(f"the logic left its idle state: ready fell to {logic['ready_low']:.3f} V")
        if logic["gated_clk_high"] > 0.1 * vdd:
            raise BenchError(f"the clock gate opened: its output reached {logic['gated_clk_high']:.3f} V")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"idle_uw = {channel['idle_uw'] + logic['logic_uw']:.6g}")
    print(f"idle_channel_uw = {channel['idle_uw']:.6g}")
    print(f"idle_core_uw = {channel['idle_core_uw']:.6g}")
    print(f"idle_rail_uw = {channel['idle_rail_uw']:.6g}")
    print(f"logic_uw = {logic['logic_uw']:.6g}")
    for name in ("overhead_cath_uw", "overhead_anod_uw", "overhead_uw"):
        print(f"{name} = {channel[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
