"""Removal and latch hold at the middle point of tt_0v80, judged with and without the rest
check and with two lengths of the longer run.

Run after `make cells`, from the project's root:
    .venv/bin/python scripts/stays_settling.py [--cv tt_0v80]
It reads the FO4 and top-load records under build/char/CV/ and shares build/cache.
"""

import argparse

from flop_slack import config, flop
from flop_slack.cells import cell as cell_spec
from flop_slack.characterise import conditions, flop_bench, limits_of, load_index

PARTS = (("sky130_fd_sc_hd__dfrtp_2", "removal_rise", "removal", True),
         ("sky130_fd_sc_hd__dlxtp_1", "hold_rise", "hold", True),
         ("sky130_fd_sc_hd__dlxtp_1", "hold_fall", "hold", False))

# (label, longer-run stretch, rest drift); a drift of 0.999 of the swing turns the rest
# check off, which is the rule before the rest check
RULES = (("band only", flop.STAYS_STRETCH, 0.999),
         (f"rest, {flop.STAYS_STRETCH:g} settling times", flop.STAYS_STRETCH, flop.REST_DRIFT),
         (f"rest, {2 * flop.STAYS_STRETCH:g} settling times", 2 * flop.STAYS_STRETCH,
          flop.REST_DRIFT))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cv", default="tt_0v80")
    arguments = parser.parse_args()
    cv = config.corner_voltage(arguments.cv)
    where = conditions(cv)
    middle = where.slews[len(where.slews) // 2]
    print("| cell | part | rule | value ns | bound ns | runs | longer runs |")
    print("|---|---|---|---|---|---|---|")
    for cell, name, kind, data_rising in PARTS:
        loads = load_index(limits_of(cell, cv)["max_capacitance"])
        bench, _ = flop_bench(cell, where, constraint_load=loads[2],
                              part=cell_spec(cell).part(name))
        stretches = []
        schedule = bench.constraint_schedule

        def recorded(*arguments, schedule=schedule):
            stretches.append(arguments[5])
            return schedule(*arguments)

        bench.constraint_schedule = recorded
        for label, stretch, drift in RULES:
            stretches.clear()
            flop.STAYS_STRETCH, flop.REST_DRIFT = stretch, drift
            try:
                point = bench.constraint_point(kind, data_rising, middle, middle)
                value, limit = f"{point['value'] * 1e9:.4f}", f"{point['bound'] * 1e9:.4f}"
            except flop.PointError as error:
                value, limit = f"fails: {str(error)[:80]}", "-"
            longer = sum(1 for stretch_used in stretches if stretch_used > 1.0)
            print(f"| {cell.split('__')[-1]} | {name} | {label} | {value} | {limit} | "
                  f"{len(stretches)} | {longer} |")


if __name__ == "__main__":
    main()
