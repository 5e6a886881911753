"""Each bench's CPU minutes in a sign-off run, written into the README's CPU table.

    python -m simtrode.cpu_table RUN_FOLDER README.md

RUN_FOLDER is what `make test` leaves (build/signoff). A run folder is one that holds a run.log
(a deck) or a command.log (a command bench); its time runs from its deck or command line, which
signoff writes first, to its newest file. Every run is one thread and signoff starts no more runs
than cores, so the sum of a bench's run times is its CPU time. Runs under a fault's folder count
as that fault's. The table goes between the README's CPU-table markers.
"""

import sys
from pathlib import Path

BEGIN = "<!-- begin of generated CPU table -->"
END = "<!-- end of generated CPU table -->"
LOGS = ("run.log", "command.log")


class TableError(ValueError):
    pass


def run_folders(root):
    # a fault's own run.log sits above its copy's spec folder and is no run
    for log in sorted(path for name in LOGS for path in root.rglob(name)):
        if "spec" in log.relative_to(root).parts[:-1]:
            yield log.parent


def bench_of(folder, root):
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        raise TableError(f"{folder}: not under a spec folder")
    at = parts.index("spec")
    if at + 1 >= len(parts):
        raise TableError(f"{folder}: no bench folder")
    bench = parts[at + 1]
    if "faults" in parts[:at]:
        return f"fault {parts[parts.index('faults') + 1]}"
    return "core" if parts[0] == "core" else bench


def minutes(folder):
    # signoff writes the deck or the command line first; a copied file (the d_cosim image) keeps
    # the time of its original, so it cannot mark the start
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    starts = [folder / name for name in ("run.sp", "command.log.cmd") if (folder / name).is_file()]
    if not starts:
        raise TableError(f"{folder}: neither run.sp nor command.log.cmd")
    return (max(times) - starts[0].stat().st_mtime) / 60


def table(root):
    benches = {}
    for folder in run_folders(root):
        name = bench_of(folder, root)
        runs, total = benches.get(name, (0, 0.0))
        benches[name] = (runs + 1, total + minutes(folder))
    if not benches:
        raise TableError(f"{root}: no run folders")
    lines = ["| Bench | Runs | CPU minutes |", "|---|---|---|"]
    for name, (runs, total) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {runs} | {total:.1f} |")
    lines.append(f"| all benches | | {sum(total for _, total in benches.values()):.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    root, page = Path(argv[1]), Path(argv[2])
    text = page.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"cpu_table: {page} has no CPU-table markers")
    try:
        body = table(root)
    except TableError as error:
        raise SystemExit(f"cpu_table: {error}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    page.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    print(body)


if __name__ == "__main__":
    main(sys.argv)
