"""flop-slack command line."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import config


def _cv(name):
    return config.corner_voltage(name)


def command_fo4(args):
    from .characterise import BUILD, measure_fo4, write_json
    cv = _cv(args.cv)
    write_json(BUILD / "char" / cv.name / "fo4.json", measure_fo4(cv))


def command_characterise(args):
    from .characterise import BUILD, flop_part, write_json
    cv = _cv(args.cv)
    if args.warm:
        record = flop_part(args.cell, cv, args.part, warm=True)
    else:
        record = flop_part(args.cell, cv, args.part)
    write_json(BUILD / "char" / cv.name / f"{args.cell}.{args.part}.json", record)
    for failure in record["failed"]:
        print(f"{args.cell} {cv.name} {args.part}: left out: {failure['reason']}", file=sys.stderr)


def command_merge(args):
    from .characterise import BUILD, write_json
    from .library import merge_cell
    cv = _cv(args.cv)
    directory = BUILD / "char" / cv.name
    stem = f"{args.cell}.{args.name}" if args.name else args.cell
    write_json(directory / f"{stem}.json", merge_cell(directory, args.cell, args.parts))


def command_load(args):
    from .characterise import BUILD, load_part, write_json
    cv = _cv(args.cv)
    record = load_part(args.cell, cv)
    write_json(BUILD / "char" / cv.name / f"{args.cell}.load.json", record)
    for failure in record["failed"]:
        print(f"{args.cell} {cv.name} load: no limits: {failure['reason']}", file=sys.stderr)


def command_unseen(args):
    from .characterise import BUILD, write_json
    from .unseen import unseen_part
    cv = _cv(args.cv)
    directory = BUILD / "char" / cv.name
    write_json(directory / f"{args.cell}.{args.part}.unseen.json",
               unseen_part(args.cell, cv, args.part, directory))


def command_merge_unseen(args):
    from .characterise import BUILD, write_json
    from .library import merge_unseen
    cv = _cv(args.cv)
    directory = BUILD / "char" / cv.name
    stem = f"{args.cell}.{args.name}" if args.name else args.cell
    write_json(directory / f"{stem}.unseen.json", merge_unseen(directory, args.cell, args.parts))


def command_liberty(args):
    from .characterise import BUILD
    from .library import write_cell_library
    cv = _cv(args.cv)
    record = write_cell_library(args.cell, cv, BUILD / "char" / cv.name,
                                BUILD / "lib" / args.name if args.name else BUILD / "lib",
                                args.name)
    for item in record["left_out"]:
        outcome = "unmet" if item.get("check") else "left out"
        print(f"{cv.name} {args.cell} {item['pin']} {item['timing_type']}: {outcome}: "
              f"{item['reason']}", file=sys.stderr)


def command_merge_liberty(args):
    from .characterise import BUILD, write_json
    from .merge import MergeError, merge
    cv = _cv(args.cv)
    try:
        left_out = merge(cv.name, args.cells, BUILD / "lib" / cv.name,
                         BUILD / "lib" / f"{cv.name}.lib")
    except MergeError as error:
        sys.exit(f"merge of {cv.name}: {error}")
    write_json(BUILD / "lib" / f"{cv.name}.left_out.json", left_out)


def command_check_mapping(args):
    import tempfile

    from .mapping import check_library
    from .merge import MergeError, join_files
    failed = 0
    with tempfile.TemporaryDirectory(prefix="flop_slack_join_") as folder:
        for path in args.libraries:
            # a folder of per-cell libraries is joined into one first
            library = path
            if path.is_dir():
                library = Path(folder) / f"{path.name}.lib"
                try:
                    join_files(str(path), list(path.glob("*.lib")), library)
                except MergeError as error:
                    print(f"FAIL {path}: {error}")
                    failed += 1
                    continue
            record = check_library(library)
            cells = " ".join(f"{name.split('__')[-1]}={count}"
                             for name, count in sorted(record["cells"].items())) or "-"
            case = Path(record["case"]).name if record["case"] else "-"
            print(f"{'pass' if record['passed'] else 'FAIL'} {path} {case} {cells}: "
                  f"{record['reason']}")
            failed += not record["passed"]
    sys.exit(1 if failed else 0)


def command_check_subset(args):
    from .merge import check_subset
    problems = []
    for subset in args.subsets:
        subset = Path(subset)
        problems += check_subset(subset, Path(args.full) / subset.parent.name / subset.name)
    for problem in problems:
        print(problem)
    print(f"{len(args.subsets)} subset libraries, {len(problems)} differences from the full ones")
    sys.exit(1 if problems or not args.subsets else 0)


def command_check_inputs(args):
    from .provenance import check
    problems = check([Path(path) for path in args.libraries])
    for problem in problems:
        print(problem)
    print(f"{len(args.libraries)} libraries, {len(problems)} differences from the tree")
    sys.exit(1 if problems else 0)


def command_check_limits(args):
    from .gates import check_limits
    sys.exit(check_limits([_cv(name) for name in args.cvs]))


def command_check_unseen(args):
    from .gates import check_unseen
    sys.exit(check_unseen([_cv(name) for name in args.cvs]))


def command_check_pending(args):
    from .gates import check_pending
    sys.exit(check_pending([_cv(name) for name in args.cvs], Path(args.pending)))


def command_states(args):
    from .characterise import BUILD, write_json
    from .states import check_cell
    cv = _cv(args.cv)
    library = Path(args.library) if args.library else BUILD / "lib" / cv.name / f"{args.cell}.lib"
    write_json(BUILD / "states" / cv.name / f"{args.cell}.json",
               check_cell(args.cell, cv, library))


def command_check_states(args):
    from .states import check_states
    sys.exit(check_states([_cv(name) for name in args.cvs], args.cells, Path(args.pending)))


def command_check_list(args):
    from .gates import check_list
    sys.exit(check_list(Path(args.pending)))


def command_results(args):
    from .kit import shipped_liberty
    from .liberty.shipped import read_header
    from .results import ResultsError, report
    kit_constraints = []
    for name in args.kit_constraints or ():
        cv = _cv(name)
        header = read_header(cv.corner.header)
        if (abs(header["nom_voltage"] - cv.volts) > 0.005
                or abs(header["nom_temperature"] - cv.corner.temp) > 0.5):
            raise ResultsError(f"{cv.corner.header} is characterised at {header['nom_voltage']} V, "
                               f"{header['nom_temperature']} C, not at {name}")
        kit_constraints.append((cv.name, shipped_liberty(cv.corner.header)))
    # command line without --source
    words, skip = [], False
    for word in sys.argv[1:]:
        if skip or word.startswith("--source="):
            skip = False
        elif word == "--source":
            skip = True
        else:
            words.append(word)
    if "FLOP_SLACK_BUILD" in os.environ:
        words = [f"FLOP_SLACK_BUILD={os.environ['FLOP_SLACK_BUILD']}", "flop-slack", *words]
    else:
        words = ["flop-slack", *words]
    print(report(args.cvs, args.cell or ["sky130_fd_sc_hd__dfxtp_1"], args.signoff or (),
                 args.reference or (), kit_constraints, " ".join(words), args.source))


def command_check_pincap(args):
    from .pincap import check_pin
    sys.exit(check_pin(args.cell, args.pin, _cv(args.cv)))


def command_budget(args):
    from .budget import run
    sys.exit(run(args.cvs, args.warm, cold_count=args.cold, warm_count=args.warm_count,
                 cores=args.cores, corner=args.corner, row_only=args.row))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flop-slack")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("fo4", help="FO4 delay of inv_1 at a corner-voltage")
    sub.add_argument("cv")
    sub.set_defaults(run=command_fo4)

    sub = commands.add_parser("load", help="a flop's top load and limits at a corner-voltage")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.set_defaults(run=command_load)

    sub = commands.add_parser("characterise", help="one part of a cell's tables")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("part")
    sub.add_argument("--warm", action="store_true",
                     help="seed the bisections from the same part at the cv 0.1 V above")
    sub.set_defaults(run=command_characterise)

    sub = commands.add_parser("merge", help="combine a cell's parts")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("--name", default="", help="a subset's name: CELL.NAME records, build/lib/NAME/")
    sub.add_argument("--parts", nargs="+", help="merge only these parts (load always)")
    sub.set_defaults(run=command_merge)

    sub = commands.add_parser("unseen", help="direct constraint runs off the grid")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("part")
    sub.set_defaults(run=command_unseen)

    sub = commands.add_parser("merge-unseen", help="combine a cell's unseen-point records")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("--name", default="", help="a subset's name: CELL.NAME records, build/lib/NAME/")
    sub.add_argument("--parts", nargs="*", help="merge only the unseen records of these parts")
    sub.set_defaults(run=command_merge_unseen)

    sub = commands.add_parser("liberty", help="write one cell's library at a corner-voltage")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("--name", default="", help="a subset's name: CELL.NAME records, build/lib/NAME/")
    sub.set_defaults(run=command_liberty)

    sub = commands.add_parser("merge-liberty", help="merge the per-cell libraries of a corner-voltage")
    sub.add_argument("cv")
    sub.add_argument("cells", nargs="+")
    sub.set_defaults(run=command_merge_liberty)

    sub = commands.add_parser("check-mapping",
                              help="Yosys maps a counter onto each library, Icarus compares it "
                                   "with its RTL")
    sub.add_argument("libraries", nargs="+", type=Path,
                     help="a library, or a folder of per-cell libraries to join first")
    sub.set_defaults(run=command_check_mapping)

    sub = commands.add_parser("check-subset",
                              help="each subset library is its full library less some groups")
    sub.add_argument("--full", default="samples", help="folder of the full libraries, by cv")
    sub.add_argument("subsets", nargs="*")
    sub.set_defaults(run=command_check_subset)

    sub = commands.add_parser("check-inputs",
                              help="each per-cell library's recorded inputs match the tree")
    sub.add_argument("libraries", nargs="+")
    sub.set_defaults(run=command_check_inputs)

    sub = commands.add_parser("check-unseen", help="gate: written constraints against direct runs")
    sub.add_argument("cvs", nargs="+")
    sub.set_defaults(run=command_check_unseen)

    sub = commands.add_parser("check-limits",
                              help="gate: a direct run at each written max_capacitance")
    sub.add_argument("cvs", nargs="+")
    sub.set_defaults(run=command_check_limits)

    sub = commands.add_parser("check-pending", help="every left-out part stands in the pending list")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("cvs", nargs="+")
    sub.set_defaults(run=command_check_pending)

    sub = commands.add_parser("states", help="every side state of a cell's written groups at "
                                             "their grid nodes")
    sub.add_argument("cell")
    sub.add_argument("cv")
    sub.add_argument("--library", help="the per-cell library (default build/lib/CV/CELL.lib)")
    sub.set_defaults(run=command_states)

    sub = commands.add_parser("check-states",
                              help="every side state's miss stands in the pending list")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("--cells", nargs="+", required=True)
    sub.add_argument("cvs", nargs="+")
    sub.set_defaults(run=command_check_states)

    sub = commands.add_parser("check-list", help="no accuracy check stands in the pending list")
    sub.add_argument("pending", nargs="?", default="signoff/pending")
    sub.set_defaults(run=command_check_list)

    sub = commands.add_parser("results", help="result tables of a run, in reStructuredText")
    sub.add_argument("--cell", action="append", help="a cell to report (repeat for more)")
    sub.add_argument("--signoff", action="append", help="signoff's report.json")
    sub.add_argument("--reference", action="append",
                     help="signoff's models/reference.CORNER.csv, for the kit comparison")
    sub.add_argument("--source", help="the run whose build is read, for the generated header")
    sub.add_argument("--kit-constraints", action="append", metavar="CV",
                     help="compare this cv's middle-point constraints with the kit's tables")
    sub.add_argument("cvs", nargs="+")
    sub.set_defaults(run=command_results)

    sub = commands.add_parser("check-pincap", help="pin capacitance against an equal-delay load")
    sub.add_argument("cell")
    sub.add_argument("pin")
    sub.add_argument("cv")
    sub.set_defaults(run=command_check_pincap)

    sub = commands.add_parser("budget", help="estimate of one corner's sweep cost from built cvs")
    sub.add_argument("cvs", nargs="+", help="cold cvs at which every built cell was made")
    sub.add_argument("--warm", metavar="CV", help="a cv at which dfxtp_1 was made warm")
    sub.add_argument("--cold", type=int, default=5, help="cold cvs in the corner's sweep")
    sub.add_argument("--warm-count", type=int, default=15, help="warm cvs in the corner's sweep")
    sub.add_argument("--cores", type=int, default=8)
    sub.add_argument("--corner", default="ss", help="the corner the counts stand for, for the row")
    sub.add_argument("--row", action="store_true", help="print only the signoff/pending row")
    sub.set_defaults(run=command_budget)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
