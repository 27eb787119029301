"""Comparison run of tt_1v80 with Magic's access resistance zeroed."""

import argparse
import copy
import csv
import hashlib
import json
import os
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from flop_slack import extract as ex
from flop_slack import kit as pdk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "access"
KIT = "sky130A"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
CV = "tt_1v80"
PARTS = ("nldm", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pins")
EXTRACT_SOURCES = ("flop_slack/extract.py", "flop_slack/kit.py", "flop_slack/templates/extract.tcl")
CONFIG_NAME = "access_comparison"

# Lines of the typical-corner block of the ngspice extract style, which is the style Magic
# loads by default. The tap types (nsd, psd, nsc, psc) share these lines, and the cells
# extracted here contain none of them.
ZEROED = {("resist", "(*ndiff,nsd)/active"), ("resist", "(*pdiff,*psd)/active"),
          ("contact", "ndc,nsc"), ("contact", "pdc,psc")}


class ComparisonError(RuntimeError):
    pass


# tech copy

def write_tech():
    target = BUILD / "tech"
    rcfile = ex.tech_copy(target, ZEROED, KIT)
    changed = ex.tech_changes(ex.magic_tech(KIT), target / f"{KIT}.tech")
    print(f"tech copy {target / f'{KIT}.tech'}, {len(changed)} lines changed:")
    for number, old, new in changed:
        print(f"  line {number}: {old.strip()!r} -> {new.strip()!r}")
    return rcfile


# extraction

def extract(cell, rcfile):
    out = BUILD / "extract"
    target = out / f"{cell}.spice"
    kit_netlist = ex.kit_subcircuit(cell, KIT)

    conly_path, rc_path, res_path = ex.run_magic(cell, pdk.layout(cell, KIT), rcfile, out / "work" / cell)
    conly = ex.parse_netlist(conly_path.read_text(), where=str(conly_path))
    rc = ex.parse_netlist(rc_path.read_text(), where=str(rc_path))
    rc.capacitors = ex.spread_capacitance(rc, conly, ex.read_weights(res_path))
    text = ex.format_netlist(rc, f"{cell} from {KIT} layout, Magic RC extraction with diffusion "
                                 "and contact resistance zeroed, model nrd/nrs defaults")

    written = ex.parse_netlist(text, where=str(target))
    for device in written.devices:
        carried = [key for key in ex.ACCESS_PARAMETERS if key in device.params]
        if carried:
            raise ComparisonError(f"{cell} {device.name} carries {' '.join(carried)}")

    # check_netlist demands nrd=0 nrs=0 on every device, as in the project's netlists. Here
    # the models' default share must apply, so we run every check on a copy that has them
    # and write the netlist without them.
    checked = copy.deepcopy(written)
    for device in checked.devices:
        device.params.update({key: 0.0 for key in ex.ACCESS_PARAMETERS})
    ex.check_netlist(checked, cell, kit_netlist, conly)

    # Make's own extraction rule must not replace these netlists, so each is kept newer than
    # the extraction sources. An unchanged netlist keeps its time so make reuses the tables.
    newest = max((ROOT / name).stat().st_mtime for name in EXTRACT_SOURCES)
    if not target.is_file() or target.read_text() != text:
        temporary = target.with_suffix(".spice.tmp")
        temporary.write_text(text)
        temporary.replace(target)
    if target.stat().st_mtime <= newest:
        os.utime(target)
    return target, written


def print_resistance(comparison):
    standard_path = ROOT / "build" / "extract" / f"{FLOP}.spice"
    ours = ex.resistance_by_net(comparison)
    if standard_path.is_file():
        standard = ex.resistance_by_net(ex.parse_netlist(standard_path.read_text(),
                                                         where=str(standard_path)))
    else:
        print(f"{standard_path} is missing, so only the comparison is shown")
        standard = {}
    print(f"{FLOP} resistance per net, ohm (standard: {standard_path.relative_to(ROOT)})")
    print(f"  {'net':14} {'standard':>10} {'zeroed':>10}")
    for net in sorted(set(ours) | set(standard), key=lambda name: (name != "Q", name)):
        print(f"  {net:14} {standard.get(net, 0.0):10.1f} {ours.get(net, 0.0):10.1f}")


def digests(paths):
    return {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in paths}


# characterisation

def characterise(jobs):
    library = BUILD / "lib" / f"{CV}.lib"
    command = ["make", f"BUILD={BUILD.relative_to(ROOT)}", f"FLOP_SLACK_BUILD={BUILD}",
               "-j", str(jobs), str(library.relative_to(ROOT))]
    environment = dict(os.environ, FLOP_SLACK_BUILD=str(BUILD))
    print(" ".join(command), flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ComparisonError(f"make exited with {result.returncode}")

    directory = BUILD / "char" / CV
    seconds = 0.0
    for part in PARTS:
        path = directory / f"{FLOP}.{part}.json"
        if not path.is_file():
            raise ComparisonError(f"{path} is missing after make")
        seconds += json.loads(path.read_text())["seconds"]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"characterisation: parts {seconds:.0f} s summed, make {wall:.0f} s wall, "
          f"{cpu:.0f} s CPU of make and its children")
    return library


# signoff

def write_config(library):
    config = BUILD / f"{CONFIG_NAME}.toml"
    netlist = (BUILD / "extract").relative_to(ROOT) / "{cell}.spice"
    config.write_text(
        "# Comparison only: Magic's diffusion and contact resistance zeroed, model nrd/nrs defaults.\n"
        'kind = "models"\n'
        'kit = "sky130hd"\n\n'
        "[[corner]]\n"
        f'name = "{CV}"\n'
        'process = "tt"\n'
        "vdd = 1.8\n"
        "temp = 25\n"
        f'lib = ["{library.relative_to(ROOT)}"]\n\n'
        "[library]\n"
        f'cells = ["{FLOP}"]\n'
        f'netlist = "{netlist}"\n')
    return config


def run_signoff(config):
    command = ["signoff", "run", str(config.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (BUILD / "signoff.log").write_text(result.stdout)
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else ""
    print(f"signoff exited with {result.returncode}: {verdict}")

    # a fail is a result of the comparison, anything else means signoff did not judge
    if result.returncode not in (0, 1) or not verdict.startswith("SIGNOFF"):
        raise ComparisonError(f"signoff did not judge the library, see {BUILD / 'signoff.log'}")

    summarise(ROOT / "build" / "signoff" / CONFIG_NAME)


def summarise(out):
    report = json.loads((out / "report.json").read_text())
    figure = report["figures"].get(f"kit_median_error_{CV}_extracted_pct")
    if figure is None:
        raise ComparisonError(f"{out / 'report.json'} has no kit median error for {CV}")
    print(f"verdict {report['verdict']}, kit median error {figure:.2f}%, "
          f"arcs {report['checks']['arcs']['status']}")

    reference = out / "models" / f"reference.{CV}.csv"
    errors = {}
    with reference.open() as stream:
        for row in csv.DictReader(stream):
            kit = float(row["kit_ps"])
            errors.setdefault(row["table"], []).append((float(row["own_ps"]) - kit) / kit)
    if not errors:
        raise ComparisonError(f"{reference} has no entries")
    print(f"against the kit ({reference.relative_to(ROOT)}), error = (own - kit) / kit:")
    print(f"  {'table':16} {'entries':>7} {'median %':>9}")
    for table, values in sorted(errors.items()):
        print(f"  {table:16} {len(values):7d} {100 * statistics.median(values):+9.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="make jobs (default 3)")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    try:
        rcfile = write_tech()
        netlists = {}
        for cell in CELLS:
            path, netlist = extract(cell, rcfile)
            netlists[cell] = netlist
            print(f"extracted {path.relative_to(ROOT)}: {len(netlist.devices)} devices, "
                  f"{len(netlist.resistors)} resistors, {len(netlist.capacitors)} capacitors")
        print_resistance(netlists[FLOP])

        written = digests([BUILD / "extract" / f"{cell}.spice" for cell in CELLS])
        library = characterise(args.jobs)
        if digests(written) != written:
            raise ComparisonError("make replaced a comparison netlist")

        run_signoff(write_config(library))
    except (ComparisonError, ex.ExtractError, pdk.KitError) as error:
        print(f"access_comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
