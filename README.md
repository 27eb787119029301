# flop-slack

flop-slack tells a chip team whether its hold sign-off still holds when the supply drops.
It re-characterises sky130_fd_sc_hd flip-flops, a latch and the cells on their paths from
our own Magic RC extractions with ngspice, at a falling supply, and writes one Liberty library per corner-voltage
(`tt_0v80` is the tt corner at 0.80 V). The design is in doc/design.rst and its review in
doc/design_review.rst. What is built so far, and what is not, is listed in
signoff/pending.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first runs the main job on the
default sample and the second runs the tests:

```
make -j$(nproc) sample
make test
```

`make sample` creates a virtual environment in `.venv`, extracts the cells, measures FO4,
finds each cell's own top load, and characterises the ten cells of config/cells.toml at
tt_1v80 and tt_0v80: the flops sky130_fd_sc_hd__dfxtp_1, __dfrtp_2, __sdfxtp_1 and
__edfxtp_1, the latch __dlxtp_1, and __clkbuf_4, __mux2_2, __a21oi_1, __inv_1 and
__nand2_1. It runs the direct unseen-point checks, writes one library per cell and cv under
`build/lib/CV/`, and merges them into `build/lib/tt_1v80.lib` and `build/lib/tt_0v80.lib`.
It ends with six checks: the unseen-point gate on every written constraint and pulse width,
a direct run at every written max_capacitance, a comparison of every part left out of a
library with signoff/pending, every side state of each group that stands for two or more run
at the grid nodes of its written tables (a miss must stand in signoff/pending), the second
measure of pin capacitance, and the mapping of a small counter onto each library by Yosys,
simulated against its RTL in Icarus Verilog. A run
that fails any of them fails `make`. `make cells` is the same run. The results and the run that made them are in
doc/results.rst.

The sign-off of the written models is a separate step:

```
signoff run signoff/sample_committed.toml
signoff run signoff/sample.toml
```

The first judges every committed per-cell library in samples/, and after a full run
`-D high=build/lib/tt_1v80 -D low=build/lib/tt_0v80` points it at the fresh ones. The second
judges the CI subset that `make ci-sample` rebuilds, and holds the committed subset libraries
to it.

Only a last line of `SIGNOFF PASS` means the models are signed off. `SIGNOFF OPEN` means every
failing item stands in signoff/pending with its reason, and `SIGNOFF FAIL` means something
failed that is not on that list. CI (`.ci/run`) runs the tests, checks that every committed
per-cell library still matches the sources, netlists and grid it records
(`make check-inputs`), rebuilds the CI subset of the Makefile at tt_1v80 (chosen by measured
cost, doc/results.rst) with its gates and the mapping check, maps the counter onto the
committed libraries of each cv as well, runs every `signoff/sample*.toml`, prints
signoff/pending and fails if an accuracy check stands in it. A change to any recorded input therefore needs a full
`make cells` and new samples (samples/README.md). signoff/pending still lists every part of
the flow that is not built yet, so the project as a whole is not ready for a release.

## Tools

The flow uses the tools of the machine image, where they lie:

| tool | used for |
|---|---|
| Magic 8.3 | RC and C-only extraction of each cell |
| ngspice 45 (libngspice) | every simulation, through ctypes |
| OpenSTA 3.1 (`sta`) | reading the written Liberty in the tests |
| Yosys 0.69 with ABC | reading the written Liberty in the tests, and mapping a counter onto each library |
| Icarus Verilog 13 (`iverilog`, `vvp`) | simulating the mapped counter with the kit's cell Verilog models |
| `signoff` | sign-off of the written models against fresh ngspice runs and the kit's tables |
| sky130A in `$PDK_ROOT` | layouts, device models (`libs.tech/combined`), the shipped Liberty headers and the cells' Verilog models |

Python packages (numpy, liberty-parser, pytest) come from PyPI into `.venv`.

## Layout

| path | contents |
|---|---|
| config/ | the cell list and the corner table |
| flop_slack/ | the kit: extraction, ngspice session, measurement, the benches by arc kind, search, warm-start seeds, Liberty writer |
| flop_slack/decks/ | ngspice deck templates, one per cell and bench |
| signoff/ | signoff configurations and the list of open items |
| samples/ | the per-cell libraries of the sample and of the CI subset, committed with the run that made them |
| doc/ | design, review table and results |
| scripts/ | one-off comparison runs that doc/results.rst quotes, outside the flow and CI |
| tests/ | tests; inputs we write are in tests/cases; files taken from elsewhere will go in tests/fixtures, which does not exist yet |

## Lower voltages

A cv outside the sample is named in `SWEEP_CVS`, and `WARM=1` starts each constraint and
pulse-width search from the same part 0.1 V above where that part passed, for example

```
make build/char/tt_0v70/sky130_fd_sc_hd__dfxtp_1.json \
     build/char/tt_0v70/sky130_fd_sc_hd__dfxtp_1.unseen.json SWEEP_CVS=tt_0v70 WARM=1
```

The part above is read if it is there and never built for it, and every record says whether
it ran warm or cold. The sample, `make cells` and CI always run cold. `flop-slack budget
tt_1v80 tt_0v80 --warm tt_0v70` estimates one corner's sweep from the measured costs.

## Running on a cluster

Every target runs one process with one ngspice thread, and targets share nothing but the
cache in `build/cache`. Setting `RUN="srun -n1 -c1"` prefixes every simulating recipe.
