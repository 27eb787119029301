# flop-slack

flop-slack tells a chip team whether its hold sign-off still holds when the supply drops.
It re-characterises sky130_fd_sc_hd flip-flops from our own Magic RC extractions with
ngspice, at a falling supply, and writes one Liberty library per corner-voltage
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
finds each flop's own top load, characterises sky130_fd_sc_hd__dfxtp_1 at tt_1v80 and
tt_0v80, runs the direct unseen-point checks, and writes `build/lib/tt_1v80.lib` and
`build/lib/tt_0v80.lib`. It ends with four checks: the unseen-point gate on every written
constraint, a direct run at every written max_capacitance, a comparison of every part left
out of a library with signoff/pending, and the second measure of pin capacitance. A run that
fails any of them fails `make`. The results of the first sample, and the run that made them,
are in doc/results.rst.

The sign-off of the written models is a separate step:

```
signoff run signoff/sample.toml
signoff run signoff/sample_committed.toml -D low=build/lib/tt_0v80.lib
```

Without `-D`, the second command judges the committed tt_0v80 library in samples/.

Only a last line of `SIGNOFF PASS` means the models are signed off. `SIGNOFF OPEN` means every
failing item stands in signoff/pending with its reason, and `SIGNOFF FAIL` means something
failed that is not on that list. CI (`.ci/run`) runs the tests, rebuilds the sample at
tt_1v80 only (both cvs took 59 of its 60 minutes on 2 cores), runs every
`signoff/sample*.toml`, the second on the committed tt_0v80 library, prints signoff/pending
and fails if an accuracy check stands in it.
Both sample libraries are signed off today, and tt_1v80 is held to the kit's own tables at
every landing (doc/results.rst). signoff/pending still lists every part of the flow that is
not built yet, so the project as a whole is not ready for a release.

## Tools

The flow uses the tools of the machine image, where they lie:

| tool | used for |
|---|---|
| Magic 8.3 | RC and C-only extraction of each cell |
| ngspice 45 (libngspice) | every simulation, through ctypes |
| OpenSTA 3.1 (`sta`) | reading the written Liberty in the tests |
| Yosys 0.69 | reading the written Liberty in the tests |
| `signoff` | sign-off of the written models against fresh ngspice runs and the kit's tables |
| sky130A in `$PDK_ROOT` | layouts, device models (`libs.tech/combined`) and the shipped Liberty headers |

Python packages (numpy, liberty-parser, pytest) come from PyPI into `.venv`.

## Layout

| path | contents |
|---|---|
| config/ | the cell list and the corner table |
| flop_slack/ | the kit: extraction, ngspice session, measurement, bisection, Liberty writer |
| flop_slack/decks/ | ngspice deck templates, one per cell and bench |
| signoff/ | signoff configurations and the list of open items |
| samples/ | a small written library, committed with the run that made it |
| doc/ | design, review table and results |
| scripts/ | one-off comparison runs that doc/results.rst quotes, outside the flow and CI |
| tests/ | tests; inputs we write are in tests/cases; files taken from elsewhere will go in tests/fixtures, which does not exist yet |

## Running on a cluster

Every target runs one process with one ngspice thread, and targets share nothing but the
cache in `build/cache`. Setting `RUN="srun -n1 -c1"` prefixes every simulating recipe.
