"""CPU cost of two or more builds side by side, per cv, cell and part.

Each build runs with make's RUN prefix set to
    /usr/bin/time -a -o LOG -f '%U %S %e %C'
so LOG holds one line per simulating process. Usage, from the project's root:
    .venv/bin/python scripts/cost_side_by_side.py --run NAME=LOG=CHAR_DIR [--run ...]
        [--cell CELL ...] [--cv CV ...] [--baseline CELL:CV=SECONDS ...]
Exit 2 on a line that cannot be read, 1 when a cell and cv has no lines or no record.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flop_slack.results import rst_table

# positional arguments of each command we expect behind RUN
CELL_COMMANDS = {"characterise": ("cell", "cv", "part"), "load": ("cell", "cv"),
                 "unseen": ("cell", "cv", "part")}
SHARED_COMMANDS = {"fo4": ("cv",), "check-limits": None, "check-pincap": ("cell", "pin", "cv")}
OPTIONS = {"characterise": {"--warm"}}
UNSEEN_ROW = "unseen points"


class CostError(RuntimeError):
    """A log or record that cannot be read. The comparison cannot run."""


@dataclass
class Run:
    name: str
    log: Path
    char_dir: Path
    # CPU s by (cell, cv) and part, with the unseen lines under UNSEEN_ROW
    parts: dict = field(default_factory=dict)
    # CPU s by (cvs, command) of fo4 and the checks
    shared: dict = field(default_factory=dict)


# Log reading

def parse_line(text: str, where: str) -> tuple:
    """(CPU s, command, {argument: value}) of one log line."""
    fields = text.split()
    if len(fields) < 4:
        raise CostError(f"{where}: not 'user system wall command': {text!r}")
    try:
        user, system, wall = (float(value) for value in fields[:3])
    except ValueError:
        raise CostError(f"{where}: not 'user system wall command': {text!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (user, system, wall)):
        raise CostError(f"{where}: times are not finite and positive: {text!r}")

    # the word after the flop_slack.cli module or the flop-slack script
    words = fields[3:]
    start = None
    for position, word in enumerate(words):
        if (word == "flop_slack.cli" and position > 0 and words[position - 1] == "-m") \
                or Path(word).name == "flop-slack":
            start = position + 1
            break
    if start is None or start >= len(words):
        raise CostError(f"{where}: not a flop_slack.cli command: {text!r}")
    command, rest = words[start], words[start + 1:]
    if command not in CELL_COMMANDS and command not in SHARED_COMMANDS:
        raise CostError(f"{where}: unknown command {command!r}: {text!r}")

    # arguments
    options = [word for word in rest if word.startswith("-")]
    positional = [word for word in rest if not word.startswith("-")]
    unknown = set(options) - OPTIONS.get(command, set())
    if unknown:
        raise CostError(f"{where}: unknown option {' '.join(sorted(unknown))} of {command}: {text!r}")
    names = CELL_COMMANDS.get(command) or SHARED_COMMANDS.get(command)
    if names is None:
        if not positional:
            raise CostError(f"{where}: {command} names no cv: {text!r}")
        return user + system, command, {"cvs": tuple(positional)}
    if len(positional) != len(names):
        raise CostError(f"{where}: {command} takes {' '.join(names).upper()}: {text!r}")
    return user + system, command, dict(zip(names, positional))


def read_log(run: Run):
    try:
        lines = run.log.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CostError(f"{run.log}: cannot read: {error}") from error
    for number, text in enumerate(lines, start=1):
        if not text.strip():
            continue
        cpu, command, arguments = parse_line(text, f"{run.log}:{number}")
        if command in CELL_COMMANDS:
            row = {"characterise": arguments.get("part"), "load": "load"}.get(command, UNSEEN_ROW)
            parts = run.parts.setdefault((arguments["cell"], arguments["cv"]), {})
            parts[row] = parts.get(row, 0.0) + cpu
        else:
            cvs = arguments["cvs"] if "cvs" in arguments else (arguments["cv"],)
            run.shared[cvs, command] = run.shared.get((cvs, command), 0.0) + cpu


# Part records

def record_counts(run: Run, cell: str, cv: str, part: str) -> tuple:
    """(simulated transients, table nodes) of one part, '-' where the record has none, or
    None when there is no record."""
    path = run.char_dir / cv / f"{cell}.{part}.json"
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CostError(f"{path}: cannot read: {error}") from error
    if not isinstance(record, dict):
        raise CostError(f"{path}: not a record")

    transients = "-"
    if "transients" in record:
        counts = record["transients"]
        simulated = counts.get("simulated") if isinstance(counts, dict) else None
        if not isinstance(simulated, int) or isinstance(simulated, bool) or simulated < 0:
            raise CostError(f"{path}: transients has no simulated count")
        transients = simulated

    nodes = "-"
    arcs = record.get("arcs")
    if arcs:
        try:
            table = next(iter(arcs[0]["tables"].values()))
            nodes = len(table["index_1"]) * (len(table["index_2"]) if "index_2" in table else 1)
        except (TypeError, KeyError, IndexError, StopIteration, AttributeError):
            raise CostError(f"{path}: first arc has no table with an index") from None
    return transients, nodes


# Report

def seconds(value) -> str:
    return "-" if value is None else f"{value:.1f}"


def ratio(numerator, denominator) -> str:
    if numerator is None or not denominator:
        return "-"
    return f"{numerator / denominator:.2f}"


def short(cell: str) -> str:
    return cell.split("__")[-1]


def part_order(runs, cell, cv) -> list:
    # load first, then the parts in the order the first run that has them ran them
    order = []
    for run in runs:
        for part in run.parts.get((cell, cv), {}):
            if part not in order and part != UNSEEN_ROW:
                order.append(part)
    return sorted(order, key=lambda part: part != "load") + [UNSEEN_ROW]


def report(runs, cells, cvs, baselines) -> tuple:
    """(lines, problems) of the whole comparison."""
    lines, problems, totals = [], [], {}
    for run in runs:
        lines.append(f"Run {run.name}: log {run.log}, records {run.char_dir}.")
    lines.append("")

    for cv in cvs:
        lines += [f"CPU at {cv}", "-" * len(f"CPU at {cv}"), ""]
        header = ["cell", "part", "nodes"]
        for run in runs:
            header += [f"{run.name} CPU s", f"{run.name} transients"]
        rows = []
        for cell in cells:
            for run in runs:
                if (cell, cv) not in run.parts:
                    problems.append(f"run {run.name} has no lines of {cell} at {cv}")
            cell_total = {run.name: [None, None] for run in runs}
            for part in part_order(runs, cell, cv):
                row, nodes = [short(cell), part], set()
                for run in runs:
                    cpu = run.parts.get((cell, cv), {}).get(part)
                    transients = "-"
                    if part != UNSEEN_ROW and cpu is not None:
                        counts = record_counts(run, cell, cv, part)
                        if counts is None:
                            problems.append(f"run {run.name} has no record of {cell} {part} at {cv}")
                            transients = "no record"
                        else:
                            transients = counts[0]
                            nodes.add(counts[1])
                    row += [seconds(cpu), transients]
                    total = cell_total[run.name]
                    if cpu is not None:
                        total[0] = (total[0] or 0.0) + cpu
                    if isinstance(transients, int):
                        total[1] = (total[1] or 0) + transients
                row.insert(2, "/".join(str(count) for count in sorted(nodes, key=str)) or "-")
                rows.append(row)
            total_row = [short(cell), "total", "-"]
            for run in runs:
                cpu, transients = cell_total[run.name]
                total_row += [seconds(cpu), "-" if transients is None else transients]
                totals[run.name, cell, cv] = cpu
            rows.append(total_row)
        lines += rst_table(header, rows)

    # runs outside the cells
    shared = []
    for run in runs:
        for key in run.shared:
            if key not in shared and set(key[0]) & set(cvs):
                shared.append(key)
    if shared:
        lines += ["FO4 and checks", "--------------", ""]
        lines += rst_table(["cv", "command"] + [f"{run.name} CPU s" for run in runs],
                           [[" ".join(key[0]), key[1]] + [seconds(run.shared.get(key)) for run in runs]
                            for key in shared])

    # totals
    lines += ["Total CPU per cell", "------------------", ""]
    header = ["cell", "cv"] + [f"{run.name} CPU s" for run in runs]
    header += [f"{run.name} / {runs[0].name}" for run in runs[1:]]
    if baselines:
        header += [f"{run.name} / baseline" for run in runs]
    rows = []
    for cv in cvs:
        for cell in cells:
            first = totals[runs[0].name, cell, cv]
            row = [short(cell), cv] + [seconds(totals[run.name, cell, cv]) for run in runs]
            row += [ratio(totals[run.name, cell, cv], first) for run in runs[1:]]
            if baselines:
                row += [ratio(totals[run.name, cell, cv], baselines.get((cell, cv))) for run in runs]
            rows.append(row)
    lines += rst_table(header, rows)
    return lines, problems


# Command line

def run_argument(text: str) -> Run:
    fields = text.split("=", 2)
    if len(fields) != 3 or not all(fields):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=LOG=CHAR_DIR")
    return Run(fields[0], Path(fields[1]), Path(fields[2]))


def baseline_argument(text: str) -> tuple:
    key, _, value = text.rpartition("=")
    cell, _, cv = key.rpartition(":")
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not cell or not cv or not math.isfinite(number) or number <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL:CV=SECONDS with positive seconds")
    return (cell, cv), number


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=run_argument, action="append", required=True,
                        metavar="NAME=LOG=CHAR_DIR")
    parser.add_argument("--cell", action="append", help="a cell to report (default: all in the logs)")
    parser.add_argument("--cv", action="append", help="a cv to report (default: all in the logs)")
    parser.add_argument("--baseline", type=baseline_argument, action="append", default=[],
                        metavar="CELL:CV=SECONDS", help="an older run's CPU total to compare with")
    arguments = parser.parse_args(argv)
    runs = arguments.run
    if len({run.name for run in runs}) != len(runs):
        parser.error("run names must differ")

    try:
        for run in runs:
            if not run.char_dir.is_dir():
                raise CostError(f"{run.char_dir}: not a folder")
            read_log(run)
        cells = arguments.cell or sorted({cell for run in runs for cell, _ in run.parts})
        cvs = arguments.cv or sorted({cv for run in runs for _, cv in run.parts})
        if not cells or not cvs:
            raise CostError("the logs hold no characterise, load or unseen lines")
        baselines = dict(arguments.baseline)
        for cell, cv in baselines:
            if cell not in cells or cv not in cvs:
                raise CostError(f"baseline {cell}:{cv} is not a reported cell and cv")
        lines, problems = report(runs, cells, cvs, baselines)
    except CostError as error:
        print(f"cost_side_by_side: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for problem in problems:
        print(f"cost_side_by_side: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
