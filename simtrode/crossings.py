"""Each block's shortest bench at the corner crossings of benches/crossings.toml, into doc/crossings.md.

    build/venv/bin/python -m simtrode.crossings          (or `make crossings`)
    build/venv/bin/python -m simtrode.crossings judge    the table again from the last runs' output

Run from the project's root. Each bench runs once at each crossing through `signoff sim`, one run at
a time, with its logs in build/signoff/crossings_BENCH_CROSSING and its printed output beside them in
build/signoff/crossings_BENCH_CROSSING.txt. Each printed figure that feeds a row
of signoff/simtrode.limits.toml or signoff/simtrode.toml is judged against that row's limit at the
crossing's own rail. The block benches feed no row, so STAND_INS names the row whose quantity each
of their figures measures on the block alone. A run that prints no figures counts as failed. The
exit status is non-zero when any run failed or any limit is missed.
"""

from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
ROW_FILES = ["signoff/simtrode.limits.toml", "signoff/simtrode.toml"]
DOC = ROOT / "doc" / "crossings.md"

# bench, and the blocks whose shortest bench it is
BENCHES = {
    "compliance": ["bias", "dac_cell", "mirror_sink", "mirror_source"],
    "level_shifter": ["level_shifter"],
    "tg": ["tg"],
    "comparator": ["comparator"],
}

# block-bench figures judged by the row of the same quantity in the channel
STAND_INS = {
    "tg.ron_ohm": "ron",
    "level_shifter.lv_steady_v": "lv_stress",
    "level_shifter.lv_stress_v": "lv_stress_transient",
    "comparator.lv_stress_v": "lv_stress_transient",
}


def rows() -> dict[str, list[dict]]:
    """Rows with a limit, by the figure that feeds them."""
    by_figure: dict[str, list[dict]] = {}
    specs = []
    for name in ROW_FILES:
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    by_name = {spec["name"]: spec for spec in specs}
    for spec in specs:
        by_figure.setdefault(spec["figure"], []).append(spec)
    for figure, name in STAND_INS.items():
        by_figure.setdefault(figure, []).append(by_name[name])
    return {figure: [s for s in found if "min" in s or "max" in s]
            for figure, found in by_figure.items()}


def run(bench: str, corner: str, again: bool) -> tuple[dict[str, list[float]], str]:
    """Figures of one run, each as every value printed under its name (a..b gives both ends)."""
    out = f"build/signoff/crossings_{bench}_{corner}"
    printed = ROOT / f"{out}.txt"
    if again:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                                 "--out", out], cwd=ROOT, capture_output=True, text=True)
        printed.write_text(result.stdout + result.stderr)
    figures: dict[str, list[float]] = {}
    error = ""
    for line in printed.read_text().splitlines():
        match = re.match(rf"{bench} {corner}\S*: (.*)$", line)
        if not match:
            continue
        if "ngspice:" in match.group(1) or "Error" in match.group(1):
            error = match.group(1)
            continue
        for item in match.group(1).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = [float(v) for v in value.split("..")]
            except ValueError:
                error = item
    if not figures and not error:
        error = "no figures printed"
    return figures, error


def judge(value: float, spec: dict) -> bool:
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def limit_text(spec: dict) -> str:
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def main(again: bool = True) -> int:
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = config["corner"]
    limits = rows()
    lines = []
    failures = 0
    for bench, blocks in BENCHES.items():
        for corner in corners:
            figures, error = run(bench, corner["name"], again)
            shown, judged = [], []
            for name, values in figures.items():
                for spec in limits.get(f"{bench}.{name}", []):
                    holds = all(judge(value, spec) for value in values)
                    failures += not holds
                    text = "..".join(f"{value:g}" for value in values)
                    if f"{name} = {text}" not in shown:
                        shown.append(f"{name} = {text}")
                    judged.append(f"{spec['name']} ({limit_text(spec)}): "
                                  + ("holds" if holds else "**missed**"))
            if error:
                failures += 1
                judged.append(f"**run failed**: {error}")
            lines.append(f"| {', '.join(blocks)} | {bench} | {corner['name']} | {', '.join(shown)} | "
                         + ("; ".join(judged) or "no row") + " |")
            print(lines[-1], flush=True)

    crossing_lines = []
    for corner in corners:
        crossing_lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
            f"{corner['params']['vstim']} V | {corner['res']} | {corner['cap']} |")
    DOC.write_text("\n".join([
        "# Corner crossings",
        "",
        "Generated by `make crossings`, which runs `python -m simtrode.crossings` on the crossings "
        "of benches/crossings.toml; do not edit by hand. Each block's shortest bench runs once at "
        "each crossing, on the schematic. The four blocks of the channel's core share the compliance "
        "bench. Each figure that feeds a row of signoff/simtrode.limits.toml or signoff/simtrode.toml "
        "is judged against that row's limit at the crossing's own rail, also for rows that the "
        "sign-off judges at a 3.0 V rail. The block benches feed no row, so their on-resistance "
        "and LV stress figures are judged against the rows of the same quantity in the channel "
        "(ron, lv_stress for steady and lv_stress_transient for whole-run figures).",
        "",
        "| Crossing | Process | VDD | Temperature | Rail | Resistors | Capacitors |",
        "|---|---|---|---|---|---|---|",
        *crossing_lines,
        "",
        "| Blocks | Bench | Crossing | Figures | Rows |",
        "|---|---|---|---|---|",
        *lines,
        "",
        f"Rows missed or runs failed: {failures}.",
        "",
    ]))
    print(f"crossing_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(again=sys.argv[1:] != ["judge"]))
