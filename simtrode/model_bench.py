import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from simtrode import measure, model
from simtrode.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STAIRCASE = ROOT / "benches" / "linearity.sp"
RIG = ROOT / "benches" / "rig.spice"
UNITS = 31
TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS

# the feed at each searched code, 1 uA a unit and 0.1 uA of keep-alive, rising
SEARCHED_CODES = (1, 2, 5, 10, 31)
TRIM_INPUTS = tuple((code + 0.1) * 1e-6 for code in SEARCHED_CODES)
# reset code with the half step on, in the sweep of half step and trim code
RESET_SWEEP = TRIM_CODES + 16
OPEN = "1e15"
HELD = "0.01"
TIMEOUT = 900
SWING_LOW = 0.62
SWING_HIGH = 0.31
SWING_STEPS = 10
KEEPALIVE = "@n.xrig.xch.xbias.xmkan.nsg13_lv_pmos"
# the drawn DAC's devices carry Magic's names, so a unit's gm/ID is read from the bias reference,
# the same 1u/4u device at the same 1 uA and gate
UNIT_SOURCE = "@n.xrig.xch.xbias.xmref.nsg13_lv_pmos"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|doAnalyses|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|^\s*\w+\s*=\s*failed\s*$|measure .* failed|"
                    r"no such (vector|device)", re.I)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VSTIM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " not set")
    return {name: os.environ[name] for name in names}


def staircase_parts(path=STAIRCASE):
    """The linearity deck's netlist and control lines, with $ROOT resolved and its title dropped."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    lowered = [line.strip().lower() for line in lines]
    try:
        start = lowered.index(".control")
        end = lowered.index(".endc")
    except ValueError:
        raise BenchError(f"{path}: no .control section") from None
    control = lines[start + 1:end]
    if not any(line.strip().startswith("tran ") for line in control):
        raise BenchError(f"{path}: no tran line in its control section")
    return lines[:start], control


def electrode_readings(control):
    """The staircase's meas lines, each followed by the electrode voltage over the same window."""
    pattern = re.compile(r"^(\s*)meas tran is(nk|rc)(\S+) avg i\(vmeas\) (from=\S+ to=\S+)\s*$")
    found, lines = 0, []
    for line in control:
        lines.append(line)
        match = pattern.match(line)
        if match:
            indent, side, index, window = match.groups()
            lines.append(f"{indent}meas tran vs{side}{index} avg v(elec) {window}")
            found += 1
    if found != 2:
        raise BenchError("the linearity deck's control section no longer has one sink and one source meas line")
    return [line.replace("save i(vmeas)", "save i(vmeas) v(elec)") for line in lines]


def corner_parameters(header):
    text = Path(header).read_text()
    return [line for line in text.splitlines() if line.lower().startswith(".param")]


def trim_nodes():
    """The rig's drive nodes of the trim bits, LSB first, then the half step."""
    text = RIG.read_text().lower() if RIG.is_file() else ""
    nodes = [f"dtr{bit}_in" for bit in range(TRIM_BITS)] + ["dhalf_in"]
    missing = [node for node in nodes if node not in text]
    if missing:
        raise BenchError(f"{RIG}: no drive node {missing[0]}, so the rig does not drive all {TRIM_BITS} trim bits")
    return nodes


def drives(vdd):
    """Bench sources for the block measurements, held off the channel by 1e15 ohm or at 0 A during the staircase."""
    lines = ["* block drives, open during the staircase",
             "Velec_hold elec_hold 0 0", f"Relec_hold elec_hold elec {OPEN}",
             "Vdin_hold din_hold 0 0", f"Rdin_hold din_hold xrig.xch.din {OPEN}",
             "Vprg_hold prg_hold 0 0", f"Rprg_hold prg_hold xrig.xch.prg {OPEN}",
             "Iin 0 xrig.xch.din dc 0",
             "Iprg xrig.xch.prg 0 dc 0",
             "", "* thermometer code and trim code, swept in dc",
             "Vcode code 0 0", "Vtrim trim 0 0"]
    for unit in range(UNITS):
        lines.append(f"Bunit{unit} unit{unit} 0 v = v(code) > {unit + 0.5} ? {vdd} : 0")
        lines.append(f"Runit{unit} unit{unit} xrig.d{unit}_in {OPEN}")
    for bit, node in enumerate(trim_nodes()):
        level = f"floor((v(trim) + 0.5)/{2 ** bit}) - 2*floor((v(trim) + 0.5)/{2 ** (bit + 1)})"
        lines.append(f"Btrim{bit} trim{bit} 0 v = {vdd}*({level})")
        lines.append(f"Rtrim{bit} trim{bit} xrig.{node} {OPEN}")
    return lines


def hold(names, value):
    return [f"alter {name} = {value}" for name in names]


def held_source(vdd, vmid, trims):
    """Electrode held at mid-rail, DIN held at ground and the feed on: the source array alone."""
    return [f"alter velec_hold dc = {vmid}", f"alter relec_hold = {HELD}",
            "alter vcath dc = 0", f"alter vfeed dc = {vdd}", f"alter vanod dc = {vdd}",
            "alter vdin_hold dc = 0", f"alter rdin_hold = {HELD}", *hold(trims, HELD)]


def trim_sweep(code, current):
    return [f"alter iprg dc = {current:.6g}",
            f"dc vtrim 0 {2 * TRIM_CODES - 1} 1",
            f"wrdata source_trim_{code}.txt i(velec_hold) i(vmeas) v(xrig.xch.prg)"]


def block_commands(vdd, vstim):
    """Control lines of the block measurements but the source trim sweeps below code 31."""
    vmid = f"{vstim / 2:.6g}"
    units = [f"runit{unit}" for unit in range(UNITS)]
    trims = [f"rtrim{bit}" for bit in range(TRIM_BITS + 1)]
    swing = f"{vstim / 2 - SWING_LOW:.6g} {vstim / 2 + SWING_HIGH:.6g} {SWING_LOW + SWING_HIGH:.6g}"
    # the boosted bias finds no operating point with the sink at 31 uA and the electrode held
    # straight at the low end, so the sink's sweep walks down to it from the high end
    swing_down = (f"{vstim / 2 + SWING_HIGH:.6g} {vstim / 2 - SWING_LOW:.6g} "
                  f"{-(SWING_LOW + SWING_HIGH) / SWING_STEPS:.6g}")
    return ["set wr_singlescale", "set wr_vecnames",
            "save i(velec_hold) i(vmeas) i(vdin_hold) i(vprg_hold) v(xrig.xch.din) v(xrig.xch.prg)",
            f"save {KEEPALIVE}[ids] {KEEPALIVE}[gm] {UNIT_SOURCE}[ids] {UNIT_SOURCE}[gm]",
            "",
            "* sink mirror against its input, electrode held at mid-rail",
            f"alter velec_hold dc = {vmid}", f"alter relec_hold = {HELD}", f"alter vcath dc = {vdd}",
            "dc iin 0 31u 1u",
            f"wrdata sink.txt i(velec_hold) i(vmeas) v(xrig.xch.din) {KEEPALIVE}[ids]",
            "let level = v(xrig.xch.din)[16]", 'set din_level = "$&level"',
            "alter iin dc = 31u",
            f"dc velec_hold {swing_down}",
            "wrdata sink_rout.txt i(velec_hold) i(vmeas)",
            "alter iin dc = 0",
            "",
            "* dac units into a held DIN, one more unit at each code",
            "alter vdin_hold dc = $din_level", f"alter rdin_hold = {HELD}", *hold(units, HELD),
            f"dc vcode 0 {UNITS} 1",
            f"wrdata dac.txt i(vdin_hold) {UNIT_SOURCE}[ids] {UNIT_SOURCE}[gm] {KEEPALIVE}[ids] {KEEPALIVE}[gm]",
            *hold(units, OPEN),
            "",
            "* source array at every trim code with n2 off, fed at code 31's feed",
            *held_source(vdd, vmid, trims),
            *trim_sweep(SEARCHED_CODES[-1], TRIM_INPUTS[-1]),
            f"let level = v(xrig.xch.prg)[{RESET_SWEEP}]", 'set prg_level = "$&level"',
            f"alter vtrim dc = {RESET_SWEEP}",
            "dc iprg 0.1u 32.1u 1u",
            "wrdata source_level.txt i(velec_hold) i(vmeas) v(xrig.xch.prg)",
            f"dc velec_hold {swing}",
            "wrdata source_rout.txt i(velec_hold) i(vmeas)",
            "",
            "* feed into a held pr gate, first with n2 off, then against its input",
            "alter vanod dc = 0", "alter iprg dc = 0",
            "alter vprg_hold dc = $prg_level", f"alter rprg_hold = {HELD}",
            "dc iin 0 0 1",
            "wrdata feed_off.txt i(vprg_hold)",
            f"alter rdin_hold = {OPEN}",
            "dc iin 0 31u 1u",
            f"wrdata feed.txt i(vprg_hold) v(xrig.xch.din) {KEEPALIVE}[ids]"]


def trim_commands(vdd, vstim, code, current):
    """Control lines of the source trim sweep at one searched code's feed."""
    trims = [f"rtrim{bit}" for bit in range(TRIM_BITS + 1)]
    return ["set wr_singlescale", "set wr_vecnames",
            "save i(velec_hold) i(vmeas) v(xrig.xch.prg)",
            *held_source(vdd, f"{vstim / 2:.6g}", trims),
            *trim_sweep(code, current)]


def deck(env, control):
    vdd = float(env["SIGNOFF_VDD"])
    netlist, _ = staircase_parts()
    return "\n".join(["simtrode model bench: block figures and the linearity staircase on one netlist",
                      f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}",
                      *netlist,
                      *corner_parameters(env["SIGNOFF_HEADER"]),
                      *drives(vdd),
                      ".control",
                      *control,
                      ".endc",
                      ".end", ""])


def simulate(env):
    """The block sweeps, the source trim sweeps below code 31 and the staircase as decks of one
    netlist, so that they draw the same mismatch, run side by side."""
    folder = Path(env["SIGNOFF_DIR"])
    vdd, vstim = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VSTIM"])
    _, control = staircase_parts()
    decks = {"blocks": block_commands(vdd, vstim), "staircase": electrode_readings(control)}
    for code, current in zip(SEARCHED_CODES[:-1], TRIM_INPUTS[:-1]):
        decks[f"trim_{code}"] = trim_commands(vdd, vstim, code, current)
    texts = run_decks(folder, {name: deck(env, control) for name, control in decks.items()})
    return folder, texts["staircase"]


def run_decks(folder, decks):
    """Runs every deck of {name: text} at once, one ngspice each; all are stopped if one fails."""
    runs = {}
    try:
        for name, text in decks.items():
            runs[name] = start_ngspice(folder, name, text)
        return {name: finish_ngspice(folder, name, run) for name, run in runs.items()}
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
                run.communicate()


def start_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None


def finish_ngspice(folder, name, run):
    """Waits for NAME.sp, keeps NAME.log, and fails on any ngspice error."""
    try:
        text, _ = run.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        run.kill()
        run.communicate()
        raise BenchError(f"ngspice took more than {TIMEOUT} s on {name}.sp") from None
    (folder / f"{name}.log").write_text(text)
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if run.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}.sp (exit {run.returncode}): "
                         + ("; ".join(bad[:4]) or text[-400:]))
    return text


def columns(folder, name, count):
    path = folder / name
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count + 1} finite columns, found {data.shape[1]}")
    return [data[:, index] for index in range(count + 1)]


def gm_id(current, gate_drive):
    """gm/ID of a diode-connected device, as d(ln I)/dV, which stays right between coarse points in weak inversion."""
    return np.gradient(np.log(current), gate_drive)


def block_figures(folder, vstim):
    """Model parameters from the block measurements' records, currents in uA."""
    micro = 1e6
    iin, hold, load, din, keepalive = columns(folder, "sink.txt", 4)
    sink_input = iin + keepalive
    sink_current = -(hold + load)
    sink_v, hold_low, load_low = columns(folder, "sink_rout.txt", 2)
    sink_swing = -(hold_low + load_low)
    code, din_hold, unit_ids, unit_gm, dac_keepalive, dac_keepalive_gm = columns(folder, "dac.txt", 5)
    if code.size != UNITS + 1:
        raise BenchError(f"dac.txt: {code.size} codes, expected {UNITS + 1}")
    half_on, half_off = [], []
    for code, current in zip(SEARCHED_CODES, TRIM_INPUTS):
        name = f"source_trim_{code}.txt"
        trim, trim_hold, trim_load, _ = columns(folder, name, 3)
        if trim.size != 2 * TRIM_CODES:
            raise BenchError(f"{name}: {trim.size} codes, expected {2 * TRIM_CODES}")
        ratio = (trim_hold + trim_load) / current
        half_off.append(ratio[:TRIM_CODES])
        half_on.append(ratio[TRIM_CODES:])
    iprg, level_hold, level_load, prg = columns(folder, "source_level.txt", 3)
    source_current = level_hold + level_load
    source_v, source_hold, source_load = columns(folder, "source_rout.txt", 2)
    source_swing = source_hold + source_load
    _, feed_off = columns(folder, "feed_off.txt", 1)
    feed_iin, feed_hold, _, feed_keepalive = columns(folder, "feed.txt", 3)
    feed_input = feed_iin + feed_keepalive
    feed_current = feed_off[0] - feed_hold
    middle = UNITS // 2
    return model.Parameters(
        vmid_v=vstim / 2,
        unit_ua=np.diff(din_hold) * micro,
        keepalive_ua=float(dac_keepalive[middle]) * micro,
        sink_input_ua=sink_input * micro,
        sink_ratio=sink_current / sink_input,
        sink_rout_mohm=float((sink_v[-1] - sink_v[0]) / (sink_swing[-1] - sink_swing[0])) / 1e6,
        feed_input_ua=feed_input * micro,
        feed_ratio=feed_current / feed_input,
        source_input_ua=iprg * micro,
        source_ratio=source_current / iprg,
        trim_input_ua=[current * micro for current in TRIM_INPUTS],
        trim_ratio=half_on,
        trim_ratio_half_off=half_off,
        source_rout_mohm=float((source_v[-1] - source_v[0]) / (source_swing[0] - source_swing[-1])) / 1e6,
        unit_gm_id=float(unit_gm[-1] / unit_ids[-1]),
        keepalive_gm_id=float(dac_keepalive_gm[middle] / dac_keepalive[middle]),
        sink_gm_id=gm_id(sink_input, din),
        source_gm_id=gm_id(iprg, -prg),
    )


def staircase(text):
    """Transistor currents (uA, magnitude) and electrode voltages of each side at every code."""
    values = measure.figures(text)
    return {side: (np.abs(measure.series(values, f"is{side}", model.CODES)) * 1e6,
                   measure.series(values, f"vs{side}", model.CODES))
            for side in ("nk", "rc")}


def compare(params, transistors):
    (sink_ua, sink_v), (source_ua, source_v) = transistors["nk"], transistors["rc"]
    sinks, sources = model.staircases(params, sink_v=sink_v, source_v=source_v)
    errors = np.concatenate([sinks - sink_ua, sources - source_ua]) / model.LSB_UA
    return sinks, sources, errors


def report(params, transistors):
    sinks, sources, errors = compare(params, transistors)
    figures = model.summary(params)
    lines = [f"err_lsb = {measure.worst(errors):.4f}",
             f"inl_lsb = {figures['inl_lsb']:.4f}",
             f"dnl_lsb = {figures['dnl_lsb']:.4f}"]
    for name in ("sink_inl_lsb", "sink_dnl_lsb", "source_inl_lsb", "source_dnl_lsb"):
        lines.append(f"{name} = {figures[name]:.4f}")
    lines += [f"trim_code = {figures['trim_code']}",
              f"balance_pct = {figures['balance_pct']:.4f}",
              f"untrimmed_pct = {figures['untrimmed_pct']:.4f}",
              f"balance_low_pct = {figures['balance_low_pct']:.4f}",
              f"balance_working_pct = {figures['balance_working_pct']:.4f}"]
    for code in model.WORKING_CODES:
        lines.append(f"trim_code_{code} = {figures[f'trim_code_{code}']}")
    for side, (currents, _) in (("sink", transistors["nk"]), ("source", transistors["rc"])):
        inl, dnl = measure.linearity(currents)
        lines += [f"transistor_{side}_inl_lsb = {measure.worst(inl):.4f}",
                  f"transistor_{side}_dnl_lsb = {measure.worst(dnl):.4f}"]
    return "\n".join(lines), sinks, sources, errors


def write_staircase(path, transistors, sinks, sources):
    rows = ["code,sink_ua,sink_model_ua,sink_v,source_ua,source_model_ua,source_v"]
    (sink_ua, sink_v), (source_ua, source_v) = transistors["nk"], transistors["rc"]
    for code in range(model.CODES):
        rows.append(f"{code},{sink_ua[code]:.6f},{sinks[code]:.6f},{sink_v[code]:.6f},"
                    f"{source_ua[code]:.6f},{sources[code]:.6f},{source_v[code]:.6f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    try:
        env = environment()
        folder, text = simulate(env)
        params = block_figures(folder, float(env["SIGNOFF_VSTIM"]))
        params.save(folder / "model.json")
        transistors = staircase(text)
        lines, sinks, sources, _ = report(params, transistors)
        write_staircase(folder / "staircase.csv", transistors, sinks, sources)
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
