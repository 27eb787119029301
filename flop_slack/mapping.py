"""Yosys mapping of a small counter onto a written library, simulated against its RTL."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from flop_slack import kit as pdk
from flop_slack.config import ROOT

CASES = ROOT / "tests" / "cases"
ASYNC_CASE = CASES / "counter_arst.v"
SYNC_CASE = CASES / "counter_srst.v"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_2"
TOP = "counter"
MAPPED_TOP = "mapped_counter"
YOSYS, IVERILOG, VVP = "yosys", "iverilog", "vvp"
TIMEOUT = 300
CYCLES = 200
SEED = 130
# Flops that dfflibmap takes for a plain D flip-flop. sdfxtp_1 and the latch are not among
# them, and Yosys stops on a synchronous reset with only those.
PLAIN_FLOPS = (f"{pdk.LIBRARY}__dfxtp_1", f"{pdk.LIBRARY}__edfxtp_1")
# every written library holds these, so that ABC can map any logic
SUPPORT = (f"{pdk.LIBRARY}__inv_1", f"{pdk.LIBRARY}__nand2_1")

CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
FLOP = re.compile(r"\bff\s*\(")
INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)
BEHAVIOUR = re.compile(r"^\s*(always|initial)\b|^\s*assign\b[^;]*[~&|^?+]", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", re.MULTILINE)
DONE = re.compile(r"^done compared (\d+) mismatches (\d+) unknown (\d+)$")
REPORT = re.compile(r"^(mismatch|unknown) cycle \d+ time \d+ expected [01xz]+ actual [01xz]+$")

# ABC refuses a library with fewer than three combinational cell classes, and ours holds
# only inv_1 and nand2_1. ABC gets a copy with this buffer added, at an area it will never
# choose, and the netlist scan fails the check should it appear all the same.
SPARE = """    cell ("flop_slack_spare_buffer") {
        area : 1000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }
"""

SCRIPT = f"""read_verilog case.v
read_liberty -lib library.lib
synth -top {TOP}
dfflibmap -liberty library.lib
abc -liberty abc.lib
opt_clean
tee -q -o cells.json stat -json
rename {TOP} {MAPPED_TOP}
write_verilog -noattr -noexpr mapped.v
"""

TESTBENCH = """`timescale 1ns / 1ps
module testbench;
    reg clk = 1'b0;
    reg reset_n = 1'b1;
@DECLARATIONS@
    integer seed = @SEED@;
    integer cycle;
    integer compared = 0;
    integer mismatches = 0;
    integer unknown = 0;

    @TOP@ reference (@REFERENCE_PORTS@);
    @MAPPED_TOP@ mapped (@MAPPED_PORTS@);

    wire [@MSB@:0] expected = {@REFERENCE_OUTPUTS@};
    wire [@MSB@:0] actual = {@MAPPED_OUTPUTS@};

    task compare;
        begin
            compared = compared + 1;
            if (^expected === 1'bx || ^actual === 1'bx) begin
                unknown = unknown + 1;
                $display("unknown cycle %0d time %0t expected %b actual %b", cycle, $time, expected, actual);
            end else if (actual !== expected) begin
                mismatches = mismatches + 1;
                $display("mismatch cycle %0d time %0t expected %b actual %b", cycle, $time, expected, actual);
            end
        end
    endtask

    // Inputs change 2 ns into a cycle, the clock rises at 5 ns and falls at 15 ns, and
    // outputs are sampled 5 ns after each edge, well clear of the unit delays of the models.
    initial begin
        for (cycle = 0; cycle < @CYCLES@; cycle = cycle + 1) begin
            #2;
            reset_n = !(cycle < 2 || (cycle >= @MIDDLE@ && cycle < @MIDDLE@ + 2));
@DRIVES@
            #3 clk = 1'b1;
            #5 compare;
            #5 clk = 1'b0;
            #5 compare;
        end
        $display("done compared %0d mismatches %0d unknown %0d", compared, mismatches, unknown);
        $finish(0);
    end
endmodule
"""


class MappingError(RuntimeError):
    pass


# library cells

def library_cells(text):
    """Every cell name of a Liberty text, with True for the cells that hold an ff group."""
    matches = list(CELL.finditer(text))
    ends = [match.start() for match in matches[1:]] + [len(text)]
    return {match.group(1): bool(FLOP.search(text, match.end(), end))
            for match, end in zip(matches, ends)}


def pick_case(cells):
    """The asynchronous-reset counter where dfrtp_2 is written, else the synchronous one,
    which needs a flop that Yosys can take for a plain D flip-flop."""
    if RESET_FLOP in cells:
        return ASYNC_CASE
    if any(cell in cells for cell in PLAIN_FLOPS):
        return SYNC_CASE
    raise MappingError(f"the library holds neither {RESET_FLOP} nor any of "
                       f"{', '.join(PLAIN_FLOPS)}, so no counter can be mapped onto it")


# tools

def run(command, folder, what):
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} not found on PATH")
    # Point TMPDIR into the work folder, because Yosys leaves ABC folders and a Liberty cache in it.
    environment = dict(os.environ, TMPDIR=str(folder))
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{what} timed out after {TIMEOUT} s") from None
    except OSError as error:
        raise MappingError(f"{what} could not start: {error}") from None
    if result.returncode != 0:
        # Keep the closing lines, because ABC names its cause a line ahead of the Yosys error.
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                 if line.strip() and not line.startswith(("Warning", "** cmd error"))]
        raise MappingError(f"{what} exited with {result.returncode}: "
                           f"{' | '.join(lines[-2:]) or 'no output'}")
    return result.stdout


# synthesis

def synthesise(library, case, folder):
    """Map the case onto the library and return the netlist text and the cell counts."""
    text = library.read_text()
    end = text.rindex("}")
    (folder / "library.lib").write_text(text)
    (folder / "abc.lib").write_text(text[:end] + SPARE + text[end:])
    shutil.copy(case, folder / "case.v")
    (folder / "mapping.ys").write_text(SCRIPT)
    run([YOSYS, "-q", "-l", "yosys.log", "-s", "mapping.ys"], folder, "yosys")

    try:
        stat = json.loads((folder / "cells.json").read_text())
        counts = {name.lstrip("\\"): int(count)
                  for name, count in stat["design"]["num_cells_by_type"].items()}
        netlist = (folder / "mapped.v").read_text()
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"yosys left no usable netlist or cell list ({error!r})") from None
    return netlist, counts


def check_netlist(netlist, counts, cells):
    """Reason why the mapped netlist does not pass, or None."""
    instances = [match.group(1).lstrip("\\") for match in INSTANCE.finditer(netlist)
                 if match.group(1) != "module"]
    foreign = sorted((set(instances) | set(counts)) - set(cells))
    if foreign:
        return f"cells outside the library: {' '.join(foreign)}"
    behaviour = BEHAVIOUR.search(netlist)
    if behaviour:
        return f"logic left unmapped: {behaviour.group(0).strip()!r}"
    if len(instances) != sum(counts.values()):
        return f"netlist holds {len(instances)} cells, yosys stat counts {sum(counts.values())}"
    if not any(counts.get(name) for name, flop in cells.items() if flop):
        return "no flop of the library was used"
    return None


# simulation

def ports(netlist):
    found = [(kind, name, int(msb) - int(lsb) + 1 if msb else 1)
             for kind, msb, lsb, name in PORT.findall(netlist)]
    inputs = [(name, width) for kind, name, width in found if kind == "input"]
    outputs = [(name, width) for kind, name, width in found if kind == "output"]
    names = {name for name, _ in inputs}
    if not {"clk", "reset_n"} <= names or not outputs:
        raise MappingError("the mapped netlist has no clk and reset_n inputs or no outputs")
    return inputs, outputs


def testbench(inputs, outputs, cycles=CYCLES):
    driven = [(name, width) for name, width in inputs if name not in ("clk", "reset_n")]
    declarations = [f"    reg [{width - 1}:0] {name} = 0;" for name, width in driven]
    for side in ("reference", "mapped"):
        declarations += [f"    wire [{width - 1}:0] {side}_{name};" for name, width in outputs]
    connections = [f".{name}({name})" for name, _ in inputs]
    values = {
        "@DECLARATIONS@": "\n".join(declarations),
        "@SEED@": str(SEED),
        "@TOP@": TOP,
        "@MAPPED_TOP@": MAPPED_TOP,
        "@REFERENCE_PORTS@": ", ".join(connections + [f".{name}(reference_{name})" for name, _ in outputs]),
        "@MAPPED_PORTS@": ", ".join(connections + [f".{name}(mapped_{name})" for name, _ in outputs]),
        "@MSB@": str(sum(width for _, width in outputs) - 1),
        "@REFERENCE_OUTPUTS@": ", ".join(f"reference_{name}" for name, _ in outputs),
        "@MAPPED_OUTPUTS@": ", ".join(f"mapped_{name}" for name, _ in outputs),
        "@CYCLES@": str(cycles),
        "@MIDDLE@": str(cycles // 2),
        "@DRIVES@": "\n".join(f"            {name} = $random(seed);" for name, _ in driven),
    }
    text = TESTBENCH
    for key, value in values.items():
        text = text.replace(key, value)
    return text


def read_simulation(output, cycles=CYCLES):
    """Reason why the simulation output does not pass, or None."""
    done = None
    reports = []
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if DONE.match(line) and done is None:
            done = [int(value) for value in DONE.match(line).groups()]
        elif REPORT.match(line) and done is None:
            reports.append(line)
        else:
            return f"unexpected simulator output {line!r}"
    if done is None:
        return "simulation ended without its summary line"
    compared, mismatches, unknown = done
    if compared != 2 * cycles:
        return f"{compared} samples compared, {2 * cycles} expected"
    if mismatches or unknown or reports:
        first = f", first {reports[0]!r}" if reports else ""
        return f"{mismatches} mismatches and {unknown} unknown samples{first}"
    return None


def simulate(reference, netlist, folder, cycles=CYCLES):
    models = pdk.library_dir() / "verilog"
    sources = [models / "primitives.v", models / f"{pdk.LIBRARY}.v"]
    for path in sources + [reference]:
        if not path.is_file():
            raise MappingError(f"{path} not found")
    inputs, outputs = ports(netlist)
    shutil.copy(reference, folder / "reference.v")
    (folder / "testbench.v").write_text(testbench(inputs, outputs, cycles))

    # The kit models come first, so their timescale also covers the case and the netlist.
    run([IVERILOG, "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "testbench",
         "-o", "testbench.vvp"] + [str(path) for path in sources]
        + ["reference.v", "mapped.v", "testbench.v"], folder, "iverilog")
    return read_simulation(run([VVP, "-n", "testbench.vvp"], folder, "vvp"), cycles)


# check

def check_library(path, case=None, reference=None, cycles=CYCLES):
    """Map a case onto the library and simulate it against its RTL, or against reference."""
    path = Path(path)
    record = {"library": str(path), "case": None, "cells": {}, "cycles": 0,
              "passed": False, "reason": ""}
    try:
        if not path.is_file():
            raise MappingError(f"library {path} not found")
        cells = library_cells(path.read_text())
        if not cells:
            raise MappingError("the library holds no cell groups")
        missing = [cell for cell in SUPPORT if cell not in cells]
        if missing:
            raise MappingError(f"the library lacks the support cells {', '.join(missing)}")
        case = Path(case) if case else pick_case(cells)
        record["case"] = str(case)
        if not case.is_file():
            raise MappingError(f"case {case} not found")

        with tempfile.TemporaryDirectory(prefix="flop_slack_mapping_") as folder:
            folder = Path(folder)
            netlist, record["cells"] = synthesise(path, case, folder)
            failure = check_netlist(netlist, record["cells"], cells)
            if failure:
                raise MappingError(failure)
            failure = simulate(Path(reference) if reference else case, netlist, folder, cycles)
            if failure:
                raise MappingError(failure)
    except (MappingError, pdk.KitError, OSError, ValueError) as error:
        record["reason"] = str(error)
        return record

    record.update(cycles=cycles, passed=True,
                  reason=f"mapped and simulated, outputs agree over {cycles} cycles")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flop_slack.mapping",
                                     description="Map a counter onto written libraries with Yosys "
                                                 "and simulate it against its RTL.")
    parser.add_argument("libraries", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = 0
    for library in args.libraries:
        record = check_library(library)
        case = Path(record["case"]).name if record["case"] else "-"
        cells = " ".join(f"{name.removeprefix(pdk.LIBRARY + '__')}={count}"
                         for name, count in sorted(record["cells"].items())) or "-"
        print(f"{'pass' if record['passed'] else 'FAIL'} {library} {case} {cells}: {record['reason']}")
        failed += not record["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
