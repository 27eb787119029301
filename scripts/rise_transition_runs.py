"""Direct ngspice runs behind the dfxtp_1 Q rise-transition gap to the kit at tt_1v80."""

import argparse
import copy
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from flop_slack import extract as ex
from flop_slack import kit as pdk
from flop_slack.liberty import shipped

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "kitdiff"
EXTRACTED = ROOT / "build" / "extract" / "sky130_fd_sc_hd__dfxtp_1.spice"
KIT = "sky130A"
CELL = "sky130_fd_sc_hd__dfxtp_1"
LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
CORNER = "tt"
NGSPICE = "ngspice"

TABLES = ("rise_transition", "cell_rise")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}

PORTS = {"CLK": "clk", "D": "d", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
HVT_PULLUP = "sky130_fd_pr__pfet_01v8_hvt"
SVT_PULLUP = "sky130_fd_pr__pfet_01v8"

# clock and data stimulus, s
FIRST_EDGE = 1e-9
CLOCK_FALL = (3e-9, 3.05e-9)
DATA_RISE = (4e-9, 4.05e-9)
SECOND_EDGE = 7.9e-9
MEASURE_AFTER = 7e-9
STOP = 11e-9
MAX_STEP = 0.5e-12


class RunError(RuntimeError):
    pass


# kit table

def read_kit_tables(path, cell, pin="Q", related_pin="CLK"):
    """{table: (slews, loads, values[slew][load])} of the rising-edge arc, in ns and pF."""
    found = shipped.read_tables(path, cell, pin, related_pin)
    tables = {}
    for name in TABLES:
        where = f"{path}: {cell}/{pin} rising_edge {name}"
        if ("rising_edge", name) not in found:
            raise RunError(f"{where}: not in the library")
        table = found["rising_edge", name]
        first, second, values = table["index_1"], table["index_2"], table["values"]

        # the template decides which index is the clock slew
        if table["variables"] == (SLEW_VARIABLE, LOAD_VARIABLE):
            tables[name] = (first, second, values)
        elif table["variables"] == (LOAD_VARIABLE, SLEW_VARIABLE):
            tables[name] = (second, first, [list(column) for column in zip(*values)])
        else:
            raise RunError(f"{where}: template variables {table['variables']}")

    axes = {(tuple(slews), tuple(loads)) for slews, loads, _ in tables.values()}
    if len(axes) != 1:
        raise RunError(f"{path}: {cell}/{pin} {' and '.join(TABLES)} have different indices")
    return tables


def comparison_point():
    path = pdk.shipped_liberty(LIBRARY, KIT)
    header = shipped.read_header(LIBRARY, KIT)
    units = header["units"]
    thresholds = header["thresholds"]
    if units["time_unit"] != "1ns":
        raise RunError(f"{path}: time_unit is {units['time_unit']!r}, not 1ns")
    scale, unit = units["capacitive_load_unit"]
    if unit.lower() not in CAPACITANCE_UNITS:
        raise RunError(f"{path}: capacitive_load_unit is {units['capacitive_load_unit']!r}")
    if header["slew_derate_from_library"] != 1.0:
        raise RunError(f"{path}: slew_derate_from_library is {header['slew_derate_from_library']:g}, not 1")

    tables = read_kit_tables(path, CELL)
    slews, loads, _ = tables[TABLES[0]]
    if len(slews) % 2 == 0 or len(loads) % 2 == 0 or len(loads) < 3:
        raise RunError(f"{path}: {len(slews)} by {len(loads)} tables have no middle entry")
    slew_index = len(slews) // 2
    load_indices = (len(loads) // 2 - 1, len(loads) // 2, len(loads) // 2 + 1)

    return {
        "library": path,
        "slew_index": slew_index,
        "load_indices": load_indices,
        "clock_slew": slews[slew_index] * 1e-9,
        "loads": [loads[index] * scale * CAPACITANCE_UNITS[unit.lower()] for index in load_indices],
        "kit": {name: [tables[name][2][slew_index][index] * 1e-9 for index in load_indices]
                for name in TABLES},
        "vdd": header["nom_voltage"],
        "temp": header["nom_temperature"],
        "slew_low": thresholds["slew_lower_threshold_pct_rise"] / 100,
        "slew_high": thresholds["slew_upper_threshold_pct_rise"] / 100,
        "input_threshold": thresholds["input_threshold_pct_rise"] / 100,
        "output_threshold": thresholds["output_threshold_pct_rise"] / 100,
    }


# netlist variants

def pullup(netlist):
    """The pfet between VPWR and Q, and its node on the Q net."""
    found = []
    for device in netlist.devices:
        if "pfet" not in device.model or len(device.nodes) != 4:
            continue
        ends = (device.nodes[0], device.nodes[2])
        nets = tuple(ex.net_of(node) for node in ends)
        if sorted(nets) == ["Q", "VPWR"]:
            found.append((device, ends[nets.index("Q")]))
    if len(found) != 1:
        raise RunError(f"{netlist.name}: {len(found)} pfets between VPWR and Q, not one")
    return found[0]


def renamed(netlist, name):
    copied = copy.deepcopy(netlist)
    copied.name = name
    return copied


def with_access(netlist, name, zero):
    copied = renamed(netlist, name)
    for device in copied.devices:
        for key in ex.ACCESS_PARAMETERS:
            device.params.pop(key, None)
        if zero:
            device.params.update({key: 0.0 for key in ex.ACCESS_PARAMETERS})
    return copied


def shorted(netlist, name, nets=None):
    # A shorted resistor is set to 1 mohm rather than merged away, so every node name,
    # the pull-up drain among them, stays in the netlist for the measurements.
    copied = renamed(netlist, name)
    count = 0
    for resistor in copied.resistors:
        if nets is None or (ex.net_of(resistor.first) in nets and ex.net_of(resistor.second) in nets):
            resistor.value = 1e-3
            count += 1
    if count == 0:
        raise RunError(f"{name}: no resistor to short")
    return copied


def svt_pullup(netlist, name):
    copied = renamed(netlist, name)
    device, _ = pullup(copied)
    if device.model != HVT_PULLUP:
        raise RunError(f"{netlist.name}: pull-up {device.name} is {device.model}, not {HVT_PULLUP}")
    device.model = SVT_PULLUP
    return copied


def variants():
    if not EXTRACTED.is_file():
        raise RunError(f"{EXTRACTED} is missing")
    extracted = ex.parse_netlist(EXTRACTED.read_text(), where=str(EXTRACTED))
    plain = ex.kit_subcircuit(CELL, KIT)
    _, drain = pullup(extracted)

    # name: (netlist, description, pull-up drain node or None)
    return {
        "ext": (renamed(extracted, "ext"), "extracted, nrd=0 nrs=0", drain),
        "ext_model_access": (with_access(extracted, "ext_model_access", zero=False),
                             "extracted, model default nrd nrs", drain),
        "ext_q_short": (shorted(extracted, "ext_q_short", {"Q"}), "extracted, Q resistors shorted", drain),
        "ext_q_vpwr_short": (shorted(extracted, "ext_q_vpwr_short", {"Q", "VPWR"}),
                             "extracted, Q and VPWR resistors shorted", drain),
        "ext_all_short": (shorted(extracted, "ext_all_short"), "extracted, every resistor shorted", drain),
        "kit": (renamed(plain, "kit"), "kit schematic, model default nrd nrs", None),
        "kit_access_zero": (with_access(plain, "kit_access_zero", zero=True),
                            "kit schematic, nrd=0 nrs=0", None),
        "kit_svt_pullup": (svt_pullup(plain, "kit_svt_pullup"),
                           "kit schematic, svt pull-up on Q, model default nrd nrs", None),
    }


# decks

def measures(point, drain):
    vdd = point["vdd"]
    nodes = {"pin": "q"}
    if drain:
        nodes["drain"] = f"xdut.{drain.lower()}"
    lines = []
    for where, node in nodes.items():
        for low, high, label in ((point["slew_low"], point["slew_high"], "slew"), (0.1, 0.9, "10_90")):
            lines.append(f".meas tran {where}_{label} TRIG v({node}) VAL={low * vdd:.4f} "
                         f"TD={MEASURE_AFTER:g} RISE=1 TARG v({node}) VAL={high * vdd:.4f} "
                         f"TD={MEASURE_AFTER:g} RISE=1")
    lines.append(f".meas tran clock_q TRIG v(clk) VAL={point['input_threshold'] * vdd:.4f} "
                 f"TD={MEASURE_AFTER:g} RISE=1 TARG v(q) VAL={point['output_threshold'] * vdd:.4f} "
                 f"TD={MEASURE_AFTER:g} RISE=1")
    return lines, ["v(clk)"] + [f"v({node})" for node in nodes.values()]


def write_deck(path, name, netlist, description, drain, load, point):
    vdd = point["vdd"]
    ramp = point["clock_slew"] / (point["slew_high"] - point["slew_low"])
    clock = (f"Vclk clk 0 PWL(0 0 {FIRST_EDGE:.6e} 0 {FIRST_EDGE + ramp:.6e} {vdd:g} "
             f"{CLOCK_FALL[0]:.6e} {vdd:g} {CLOCK_FALL[1]:.6e} 0 "
             f"{SECOND_EDGE:.6e} 0 {SECOND_EDGE + ramp:.6e} {vdd:g})")
    meas, saves = measures(point, drain)
    instance = " ".join(PORTS[port] for port in netlist.ports)
    lines = [
        f"{CELL} Q rise, {name}, clock slew {point['clock_slew'] * 1e12:.1f} ps, load {load * 1e15:.2f} fF",
        f".lib {pdk.model_lib(KIT)} {CORNER}",
        f".temp {point['temp']:g}",
        ".option num_threads=1 reltol=1e-4",
        f"Vpwr vpwr 0 {vdd:g}",
        "Vgnd vgnd 0 0",
        clock,
        f"Vd d 0 PWL(0 0 {DATA_RISE[0]:.6e} 0 {DATA_RISE[1]:.6e} {vdd:g})",
        ex.format_netlist(netlist, f"{CELL} {description}").rstrip("\n"),
        f"Xdut {instance} {netlist.name}",
        f"Cload q 0 {load:.6e}",
        ".save " + " ".join(saves),
        f".tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        *meas,
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return [line.split()[2] for line in meas]


# runs

def run_deck(deck, names):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run([NGSPICE, "-b", deck.name], cwd=deck.parent, env=environment,
                                stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{NGSPICE} exited with {result.returncode} on {deck}, see {log}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise RunError(f"{log}: {errors[0]}")

    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise RunError(f"{log}: measurement {name} appears {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"{log}: measurement {name} is {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0.0:
            raise RunError(f"{log}: measurement {name} is {value:g}")
        values[name] = value
    return values, seconds


def print_point(point):
    slews = point["slew_index"]
    first, _, last = point["load_indices"]
    print(f"kit point from {point['library']}: {CELL} CLK->Q rising_edge, "
          f"clock slew {point['clock_slew'] * 1e12:.1f} ps (index_1[{slews}]), "
          f"loads index_2[{first}..{last}], {CORNER} {point['vdd']:g} V {point['temp']:g} C")
    print(f"  {'load fF':>8} {'kit tr ps':>10} {'kit clk-Q ps':>13}")
    for index, load in enumerate(point["loads"]):
        print(f"  {load * 1e15:8.2f} {point['kit']['rise_transition'][index] * 1e12:10.1f} "
              f"{point['kit']['cell_rise'][index] * 1e12:13.1f}")


def print_table(rows, point):
    low = round(point["slew_low"] * 100)
    high = round(point["slew_high"] * 100)
    pin = f"pin {low}-{high}"
    drain = f"drain {low}-{high}"
    print("Q rise, ps; error = (ours - kit) / kit against the kit's rise_transition and cell_rise")
    print(f"  {'variant':17} {'load fF':>7} {pin:>10} {'pin 10-90':>10} {drain:>12} {'drain 10-90':>12} "
          f"{'clk-Q':>7} {'tr err %':>9} {'clk-Q err %':>12}")
    for name, index, values in rows:
        kit_transition = point["kit"]["rise_transition"][index]
        kit_delay = point["kit"]["cell_rise"][index]
        drains = ((f"{values['drain_slew'] * 1e12:12.1f}", f"{values['drain_10_90'] * 1e12:12.1f}")
                  if "drain_slew" in values else (f"{'-':>12}", f"{'-':>12}"))
        print(f"  {name:17} {point['loads'][index] * 1e15:7.2f} {values['pin_slew'] * 1e12:10.1f} "
              f"{values['pin_10_90'] * 1e12:10.1f} {drains[0]} {drains[1]} {values['clock_q'] * 1e12:7.1f} "
              f"{100 * (values['pin_slew'] - kit_transition) / kit_transition:+9.1f} "
              f"{100 * (values['clock_q'] - kit_delay) / kit_delay:+12.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if shutil.which(NGSPICE) is None:
            raise RunError(f"{NGSPICE} not found on PATH")
        point = comparison_point()
        print_point(point)

        # decks
        BUILD.mkdir(parents=True, exist_ok=True)
        runs = []
        for name, (netlist, description, drain) in variants().items():
            for index, load in enumerate(point["loads"]):
                deck = BUILD / f"{name}_load{point['load_indices'][index]}.sp"
                names = write_deck(deck, name, netlist, description, drain, load, point)
                runs.append((name, index, deck, names))

        # ngspice
        results = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_deck, deck, names): (name, index, deck)
                       for name, index, deck, names in runs}
            try:
                for future in as_completed(futures):
                    name, index, deck = futures[future]
                    values, seconds = future.result()
                    results[name, index] = values
                    print(f"ran {deck.relative_to(ROOT)} in {seconds:.0f} s", flush=True)
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

        print_table([(name, index, results[name, index]) for name, index, _, _ in runs], point)
    except (RunError, ex.ExtractError, pdk.KitError) as error:
        print(f"rise_transition_runs: {error}", file=sys.stderr)
        return 1
    print(f"{len(runs)} decks in {time.monotonic() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
