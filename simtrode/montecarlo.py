import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from simtrode import commit, measure, model

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 1000
SEED = 20261222
SIGMAS = 3
CORNERS = ("tt", "slow", "fast")
SEARCHED_CODES = (31, 10, 5, 2, 1)
LIMIT_PCT = 0.6

# kit mismatch figures of the LV devices: Vt in V um, current factor in um, and absolute W and L in um
MISMATCH = {"nmos": (3.9e-3, 0.005, 4e-3, 2e-3), "pmos": (2.2e-3, 0.0033, 4e-3, 2e-3)}

# matching devices as (type, W, L) in um; a self-cascoded pair is its bottom device, which sets its current
UNIT_SOURCE = ("pmos", 1.0, 4.0)
KEEPALIVE = ("pmos", 0.25, 10.0)
N1 = N2 = ("nmos", 10.0, 2.2)
N10 = ("nmos", 100.0, 2.2)
SOURCE_UNIT_W, SOURCE_L = 1.0, 2.0
PR1_UNITS, PR10_UNITS = 25, 218
TRIM_UNITS = (2, 4, 8, 16, 32)
HALF_UNITS = 1

FIGURES = (("inl_lsb", "INL, worst side", "LSB"),
           ("dnl_lsb", "DNL, worst side", "LSB"),
           ("untrimmed_31", "Untrimmed balance at code 31", "%"),
           ("untrimmed_10", "Untrimmed balance at code 10", "%"),
           ("untrimmed_1", "Untrimmed balance at code 1", "%"),
           ("trimmed_31", "Trimmed balance at code 31", "%"),
           ("trimmed_10", "Trimmed balance at code 10", "%"),
           ("trimmed_1", "Trimmed balance at code 1", "%"),
           ("balance_low", "Trimmed balance, worst of codes 10, 5, 2, 1", "%"),
           ("trim_code", "Searched trim code", ""),
           ("balance_working", "Balance searched at each code, worst of codes 10, 5, 2, 1", "%"))

# transistor rows of a sign-off run at tt with mismatch, against the model's figure
TRANSISTOR_ROWS = (("inl", "inl_lsb"), ("dnl", "dnl_lsb"), ("mismatch_untrimmed", "untrimmed_31"),
                   ("mismatch_trimmed", "trimmed_31"), ("balance_low_codes", "balance_low"))


class MonteCarloError(RuntimeError):
    pass


def device_draw(rng, device):
    """Threshold offset (V) and current-factor error of one device."""
    kind, width, length = device
    vt, beta, dw, dl = MISMATCH[kind]
    area = np.sqrt(width * length)
    return rng.normal(0, vt / area), rng.normal(0, beta / area) + rng.normal(0, dw / width) - rng.normal(0, dl / length)


def current_error(draw, gm_id):
    offset, factor = draw
    return np.asarray(gm_id) * offset + factor


def array_error(params, draws, trim, half, gm_id):
    """Relative error of the source array's ratio: its enabled groups against PR1."""
    counts = [PR10_UNITS] + [count for bit, count in enumerate(TRIM_UNITS) if trim >> bit & 1]
    groups = [draws["pr10"]] + [draws[f"trim{bit}"] for bit in range(len(TRIM_UNITS)) if trim >> bit & 1]
    if half:
        counts.append(HALF_UNITS)
        groups.append(draws["half"])
    weighted = sum(count * (1 + current_error(draw, gm_id)) for count, draw in zip(counts, groups))
    return weighted / sum(counts) / (1 + current_error(draws["pr1"], gm_id))


def source_device(units):
    return ("pmos", units * SOURCE_UNIT_W, SOURCE_L)


def sample(params, rng):
    """One mismatch draw of the block figures around params."""
    draws = {"n1": device_draw(rng, N1), "n10": device_draw(rng, N10), "n2": device_draw(rng, N2),
             "pr1": device_draw(rng, source_device(PR1_UNITS)), "pr10": device_draw(rng, source_device(PR10_UNITS)),
             "half": device_draw(rng, source_device(HALF_UNITS))}
    for bit, count in enumerate(TRIM_UNITS):
        draws[f"trim{bit}"] = device_draw(rng, source_device(count))
    units = [unit * (1 + current_error(device_draw(rng, UNIT_SOURCE), params.unit_gm_id)) for unit in params.unit_ua]
    keepalive = params.keepalive_ua * (1 + current_error(device_draw(rng, KEEPALIVE), params.keepalive_gm_id))

    sink_gm_id, source_gm_id = np.array(params.sink_gm_id), np.array(params.source_gm_id)
    n1 = 1 + current_error(draws["n1"], sink_gm_id)
    sink_ratio = np.array(params.sink_ratio) * (1 + current_error(draws["n10"], sink_gm_id)) / n1
    feed_gm_id = model.interpolate(params.feed_input_ua, params.sink_input_ua, sink_gm_id)
    feed_n1 = 1 + current_error(draws["n1"], feed_gm_id)
    feed_ratio = np.array(params.feed_ratio) * (1 + current_error(draws["n2"], feed_gm_id)) / feed_n1

    level = np.array(params.source_ratio) * array_error(params, draws, model.TRIM_RESET, True, source_gm_id)
    trim_gm_id = model.interpolate(params.trim_input_ua, params.source_input_ua, source_gm_id)
    trim_on = [[ratio * array_error(params, draws, trim, True, gm_id) for trim, ratio in enumerate(row)]
               for row, gm_id in zip(params.trim_ratio, trim_gm_id)]
    trim_off = [[ratio * array_error(params, draws, trim, False, gm_id) for trim, ratio in enumerate(row)]
                for row, gm_id in zip(params.trim_ratio_half_off, trim_gm_id)]
    return replace(params, unit_ua=tuple(units), keepalive_ua=float(keepalive), sink_ratio=tuple(sink_ratio),
                   feed_ratio=tuple(feed_ratio), source_ratio=tuple(level), trim_ratio=trim_on,
                   trim_ratio_half_off=trim_off)


def figures(params):
    found = model.summary(params)
    trim = found["trim_code"]
    result = {"inl_lsb": found["inl_lsb"], "dnl_lsb": found["dnl_lsb"], "trim_code": trim,
              "balance_low": found["balance_low_pct"], "balance_working": found["balance_working_pct"]}
    for code in (31, 10, 1):
        result[f"untrimmed_{code}"] = model.untrimmed_pct(params, code)
        result[f"trimmed_{code}"] = model.balance_pct(params, code, trim)
    for code in SEARCHED_CODES:
        searched = model.search(params, code)
        result[f"searched_trim_{code}"] = searched
        result[f"searched_{code}"] = model.balance_pct(params, code, searched)
    return result


def run(params, draws=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)
    rows = [figures(sample(params, rng)) for _ in range(draws)]
    return {name: np.array([row[name] for row in rows], dtype=float) for name in rows[0]}


def working(results):
    """Share of draws, in percent, whose search at each code ends at a range end or leaves more than the limit."""
    shares = {}
    for code in SEARCHED_CODES:
        trims, balance = results[f"searched_trim_{code}"], results[f"searched_{code}"]
        ends = np.isin(trims, (0, model.TRIM_CODES - 1))
        shares[code] = (np.mean(ends) * 100, np.mean(np.abs(balance) > LIMIT_PCT) * 100)
    return shares


def transistor_values(folders):
    """Per-sample figures at tt from sign-off runs' spec/values.csv."""
    found = {row: [] for row, _ in TRANSISTOR_ROWS}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise MonteCarloError(f"{path}: no such file")
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                if entry.get("row") in found and entry.get("where", "").startswith("tt sample"):
                    try:
                        found[entry["row"]].append(float(entry["value"]))
                    except ValueError:
                        raise MonteCarloError(f"{path}: {entry['row']} {entry['where']}: {entry['value']!r}") from None
    missing = [row for row, values in found.items() if not values]
    if missing:
        raise MonteCarloError("no tt samples of " + ", ".join(missing) + " in " + ", ".join(map(str, folders)))
    return {row: np.array(values) for row, values in found.items()}


def inside(values, distribution):
    mean, sigma = np.mean(distribution), np.std(distribution)
    return int(np.sum(np.abs(values - mean) <= SIGMAS * sigma))


def model_netlist(folder):
    """The netlist that a model-bench run simulated, as its spec/values.csv names it."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return "unrecorded"
    with path.open() as handle:
        kinds = sorted({entry.get("netlist", "") for entry in csv.DictReader(handle)} - {""})
    return " and ".join(kinds) or "unrecorded"


def code_31_table(results):
    lines = ["| Figure | Mean | Sigma | Min | Max | Unit |", "|---|---|---|---|---|---|"]
    for name, label, unit in FIGURES:
        values = results[name]
        lines.append(f"| {label} | {np.mean(values):.4g} | {np.std(values):.4g} | {np.min(values):.4g} | "
                     f"{np.max(values):.4g} | {unit} |")
    codes, counts = np.unique(results["trim_code"].astype(int), return_counts=True)
    lines += ["", "| Searched trim code | " + " | ".join(str(code) for code in codes) + " |",
              "|---|" + "---|" * len(codes),
              "| Draws | " + " | ".join(str(count) for count in counts) + " |"]
    return lines


def working_table(nominal, results):
    lines = ["| Corner | Code | Trim without mismatch | Balance without mismatch (%) | Sigma (%) | Min (%) | "
             "Max (%) | Ending at 00000 or 11111 | Beyond +-0.6% |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        shares = working(results[corner])
        for code in SEARCHED_CODES:
            trim = model.search(nominal[corner], code)
            balance = results[corner][f"searched_{code}"]
            ends, beyond = shares[code]
            lines.append(f"| {corner} | {code} | {trim:05b} | {model.balance_pct(nominal[corner], code, trim):+.3f} | "
                         f"{np.std(balance):.3f} | {np.min(balance):+.3f} | {np.max(balance):+.3f} | "
                         f"{ends:.1f}% | {beyond:.1f}% |")
    return lines


def transistor_table(results, transistors):
    lines = [f"Transistor figures are the tt samples of the sign-off rows in {transistors['source']}.", "",
             "| Row | Samples | Min | Max | Inside the model's 3 sigma | Model mean +- 3 sigma |",
             "|---|---|---|---|---|---|"]
    for row, name in TRANSISTOR_ROWS:
        values, distribution = transistors[row], results[name]
        mean, sigma = np.mean(distribution), np.std(distribution)
        lines.append(f"| {row} | {values.size} | {np.min(values):.4g} | {np.max(values):.4g} | "
                     f"{inside(values, distribution)} of {values.size} | {mean:.4g} +- {SIGMAS * sigma:.4g} |")
    return lines


def table(nominal, results, transistors, source, netlist):
    corners = f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}"
    lines = ["# Monte Carlo of the model", "",
             f"Generated by simtrode/montecarlo.py at commit {commit()} from {source}: {DRAWS} mismatch draws "
             f"(seed {SEED}) of the block figures of model-bench runs at {corners} without mismatch, "
             f"on the {netlist} netlist. Every corner takes the same draws.", "",
             "## Search at code 31", "",
             "One search at code 31 sets the trim for every code. The figures are at tt.", "",
             *code_31_table(results["tt"]), "",
             "## Search at the working code", "",
             "Each draw is searched at the code of the row, half step off, and its balance is read at that code "
             f"with the half step on. A search that ends at 00000 or 11111 has run out of range, and the balance "
             f"limit is {LIMIT_PCT}%.", "",
             *working_table(nominal, results)]
    if transistors:
        lines += ["", "## Against the transistor samples", "", *transistor_table(results["tt"], transistors)]
    else:
        lines += ["", "No sign-off run was given, so the model is not compared with transistor samples here."]
    return "\n".join(lines) + "\n"


def plot(results, transistors, path, names, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {name: (label, unit) for name, label, unit in FIGURES}
    rows = {name: row for row, name in TRANSISTOR_ROWS}
    fig, axes = plt.subplots(1, len(names), figsize=(3.2 * len(names), 2.6))
    for axis, name in zip(np.atleast_1d(axes), names):
        values = results[name]
        axis.hist(values, bins=40, color="0.7")
        mean, sigma = np.mean(values), np.std(values)
        for edge in (mean - SIGMAS * sigma, mean + SIGMAS * sigma):
            axis.axvline(edge, color="0.3", linestyle="--", linewidth=0.8)
        if transistors and name in rows:
            samples = transistors[rows[name]]
            axis.plot(samples, np.zeros_like(samples), "v", color="tab:red", markersize=6, clip_on=False)
        label, unit = labels[name]
        axis.set_xlabel(f"{label} ({unit})" if unit else label, fontsize=7)
        axis.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) < 2:
        print("usage: python -m simtrode.montecarlo MODEL_RUN [SIGNOFF_RUN ...]", file=sys.stderr)
        return 2
    run_folder = Path(argv[1])
    try:
        nominal = {corner: model.Parameters.load(run_folder / "spec" / "model" / corner / "model.json")
                   for corner in CORNERS}
        transistors = transistor_values(argv[2:]) if argv[2:] else {}
        results = {corner: run(params) for corner, params in nominal.items()}
    except (model.ModelError, measure.MeasureError, MonteCarloError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if transistors:
        transistors["source"] = ", ".join(argv[2:])
    doc = ROOT / "doc"
    (doc / "montecarlo.md").write_text(table(nominal, results, transistors, run_folder, model_netlist(run_folder)))
    caption = f"generated by simtrode/montecarlo.py at {commit()}: {DRAWS} model draws at tt (grey, 3 sigma dashed)"
    if transistors:
        caption += ", tt transistor samples (red)"
    plot(results["tt"], transistors, doc / "montecarlo_linearity.png", ("inl_lsb", "dnl_lsb"), caption)
    plot(results["tt"], transistors, doc / "montecarlo_balance.png",
         ("untrimmed_31", "trimmed_31", "balance_low", "trim_code", "balance_working"), caption)

    for name, label, unit in FIGURES:
        values = results["tt"][name]
        print(f"{name}_mean = {np.mean(values):.4f}")
        print(f"{name}_sigma = {np.std(values):.4f}")
    for corner in CORNERS:
        for code, (ends, beyond) in working(results[corner]).items():
            print(f"{corner}_code{code}_ends_pct = {ends:.1f}")
            print(f"{corner}_code{code}_beyond_pct = {beyond:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
