Results
=======

These are the results of the sample, sky130_fd_sc_hd__dfxtp_1 at tt_1v80 and tt_0v80, with
each transistor's access resistance counted once (design review R12b). Unless a paragraph
names another run, every figure comes from one run: ``.ci/run`` on a clean clone of commit
f50bc35 under ``taskset -c 0,1`` (2 cores) on the 8-core development machine, with other
jobs on the other six cores. The tables in results_tables.rst were generated from that
build by ``flop-slack results``.

Sign-off
--------

``signoff run signoff/sample.toml`` ends in ``SIGNOFF PASS``, with both libraries in the
configuration. At each cv, OpenSTA and Yosys read the library, the logic of the transistor
netlist matches the ff group, and every arc item passes (28 of 28 over the two cvs).
signoff's direct runs of delay and slew agree with our tables within 0.8% at tt_1v80 and 1.6%
at tt_0v80 (last table of results_tables.rst).

At tt_1v80 the kit ships the same corner, so signoff compares our delays and slews with the
kit's tables. The median error over 196 entries is 8.44%, against the specification's 10%
for extracted netlists. The kit ships no library at 0.80 V, so tt_0v80 has no kit comparison.

.. list-table:: Kit median error at tt_1v80, by how access resistance is counted
   :header-rows: 1

   * - netlist
     - median, 196 entries
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - run
   * - Magic's contacts and diffusion, and the models' default ``nrd = nrs = 0.14/w``
       (counted twice)
     - 14.67%
     - +8.2%
     - +12.1%
     - +26.4%
     - +12.1%
     - clean-clone CI of commit 3ee1b4f
   * - Magic's contacts and diffusion, ``nrd=0 nrs=0`` (the flow)
     - 8.44%
     - +1.3%
     - +6.5%
     - +18.3%
     - +5.1%
     - this document's run
   * - Magic's contact and diffusion resistance zeroed in a tech copy, model defaults
     - 6.76%
     - +3.0%
     - +4.9%
     - +16.7%
     - +1.7%
     - ``scripts/access_comparison.py``, tree at commit ea20a92

The third row is a comparison only, run once by ``scripts/access_comparison.py`` on a tree at
commit ea20a92 whose only other changes were to the ``results`` command. The script was later
changed to take its tech copy from ``tech_copy`` in flop_slack/extract.py, which writes a
byte-identical copy, and was not run again. It writes a copy of the kit's Magic tech file in
which four lines of the typical block are zero (the n+ and p+ diffusion sheets and the licon
contacts on them), extracts inv_1 and dfxtp_1 with it,
writes no nrd or nrs, characterises tt_1v80 in ``build/access`` and runs signoff on it. The
resistance summed over the Q net falls from 454 Ω to 86 Ω, and signoff ends in
``SIGNOFF PASS`` with all 14 arc items passing. It is nearer the kit, but it would leave the
four narrow special_nfet_01v8 devices of dfxtp_1 with no access resistance at all, because
their model carries none (doc/design.rst, Extraction). The flow keeps the layout's own
resistance.

Access resistance by hand
-------------------------

tests/test_access_resistance.py compares the resistance from each Q device's drain to the Q
pin with a count from the .mag layout and the kit's tech file (185 Ω and 585 Ω per licon cut
on n+ and p+ diffusion, 120, 197 and 12.8 Ω per square for ndiff, pdiff and li1).

.. list-table::
   :header-rows: 1

   * - Q device
     - cuts
     - contacts
     - diffusion
     - li1
     - by hand
     - Magic
     - contacts only, Magic
   * - pull-down NMOS, w = 0.65 µm
     - 2
     - 92.5 Ω
     - 9.2 Ω
     - 2.1 Ω
     - 103.9 Ω
     - 134.9 Ω
     - 92.50 Ω
   * - pull-up PMOS, w = 1.0 µm
     - 3
     - 195.0 Ω
     - 9.9 Ω
     - 79.6 Ω
     - 284.4 Ω
     - 325.2 Ω
     - 195.00 Ω

With diffusion and li1 sheets zeroed in a tech copy, Magic gives the contact term within
0.1%, so its cut count and per-cut value are as counted. The whole path is 1.30 and 1.14 times
the hand value, past the test's 10% band, because extresist joins each drain at one point in
the middle of the gate edge and so counts 2.7 to 4.2 times the hand value of the diffusion
term. That case stays in as a strict expected failure and is listed as
``flop-slack:test:access-resistance`` (design review D1).

What is still different from the kit
------------------------------------

The kit error by table kind and its histogram are in results_tables.rst. Every kind but
rise_transition is within a few percent of the kit at the median. rise_transition is 18.3%
slower, and all 49 of its entries lie between +14.4% and +19.4%.

``scripts/rise_transition_runs.py`` simulates Q rising directly at one kit grid point (clock
slew 122.5 ps) at three loads, with our netlist and variants of it. It was run once at commit
11bd854. Its reading of the kit's table later moved into ``read_tables`` of
flop_slack/liberty/shipped.py, which gives the same point and kit values, and the runs were
not repeated. Its figures at 9.0 fF are these:

.. list-table::
   :header-rows: 1

   * - netlist
     - rise transition, 20 to 80%
     - against the kit's 96.4 ps
   * - extracted, as written
     - 114.8 ps
     - +19.1%
   * - Q net resistors shorted
     - 112.9 ps
     - +17.1%
   * - Q and VPWR net resistors shorted
     - 104.3 ps
     - +8.1%
   * - every resistor shorted
     - 102.8 ps
     - +6.6%
   * - the kit's schematic, ``nrd=0 nrs=0``
     - 94.1 ps
     - −2.4%
   * - the kit's schematic, model defaults
     - 101.4 ps
     - +5.2%

The error is the same at 3.4, 9.0 and 23.6 fF (+18.5% to +19.1%), so it is drive strength,
not the load or the slew thresholds, which are 20% and 80% in both. The transition at the
pull-up's drain equals the one at the pin within 0.1 ps, so the 325 Ω of the Q net costs
only 1.9 ps. The extracted supply path of the pull-up (about 369 Ω from its source to VPWR)
costs another 8.6 ps. With every extracted resistor shorted, and in the kit's own schematic
with ``nrd=0 nrs=0``, the slope of transition against load is still 7.7% to 8.2% above the
kit's, so the rest lies in the pfet_01v8_hvt model itself. The kit's files do not say which
netlist or model version its tables were made with, so we cannot take this further.

Constraints are compared with the kit's at the middle point of each table (clock and data
slew 122.5 ps, which is also a kit grid point). signoff puts the constraints 21% from the
kit's at the median and does not judge them.

.. list-table::
   :header-rows: 1

   * - table
     - kit
     - our 5% pushout
     - our pass-fail
   * - setup_rising, rise_constraint
     - 60.6 ps
     - 88.7 ps
     - 52.9 ps
   * - setup_rising, fall_constraint
     - 126.3 ps
     - 134.4 ps
     - 109.7 ps
   * - hold_rising, rise_constraint
     - −37.1 ps
     - −39.9 ps
     - −44.8 ps
   * - hold_rising, fall_constraint
     - −68.4 ps
     - −28.7 ps
     - −85.7 ps

In three of the four tables the kit's value lies between our two criteria, and it is nearer
the pass-fail value in two of them. The kit's constraint groups carry
``violation_delay_degrade_pct : 10``, a pushout criterion twice ours, which would put its
values between a 5% pushout and pass-fail, as seen. The write-1 hold (hold_rising
fall_constraint) differs most, because our 5% pushout needs 57 ps more margin than pass-fail
there.

Constraints
-----------

Each constraint table started on a 3 x 3 grid and gained the middles of both axes wherever
the centre of an interval cell missed bilinear interpolation by more than 2% of clock-to-Q or
1 ps. All eight tables (two cvs, setup and hold, rise and fall) were refined to 5 x 5 this
way. The unseen-point gate then ran 24 direct bisections, three a table, and all passed. The
largest error was 4.67 ps against a 24.9 ps bound at tt_1v80 and 1.34 ns against a 4.75 ns
bound at tt_0v80. An error of exactly zero means that the direct bisection ended on the table
value itself, because its bracket is centred on that value and the error is only resolved to
the bisection's tolerance, a tenth of the bound.

signoff's own check of constraints is rough: at one grid point per table the cell must work
at the written value and be disturbed 30% short of it. It passed at all eight tables.

Time step
---------

The maximum step is a sixteenth of the smallest of FO4 and the FO4 stage's output slews:
4.29 ps at tt_1v80 and 267 ps at tt_0v80. A clock-to-Q point whose faster output edge spans
fewer than 10 such steps is run again at a tenth of that edge. At a quarter of the step,
clock-to-Q and the transitions moved by at most half of the check's limit (tt_1v80 fall
transition at the middle grid point, 0.14 ps against 0.28 ps), and by 0.36% (0.074 ps
against the 0.2 ps floor) at the sharpest slew and lightest load. The write-1 hold at the
middle point did not move at tt_1v80 and moved 11 ps against a 179 ps limit at tt_0v80.

Pin capacitance
---------------

By charge over swing, CLK is 2.038 fF and D is 1.830 fF at tt_1v80, and 1.710 fF and
1.575 fF at tt_0v80, the same as before the access-resistance change, because it moves no
gate. signoff's own charge measurement agrees within 0.4%. The second measure at tt_1v80, the
capacitor that gives an inv_1 the same delay, is 0.82 and 0.81 of the charge value for D rise
and fall and 0.82 and 0.74 for CLK. The check passes ratios from 0.6 to 1.2. This band was set
after the first measurement (the clean-clone CI run of commit 3ee1b4f, which gave these same
ratios), because the equal-delay load leaves out the Miller charge drawn after the pin's 50%
crossing. A factor of 2 in the charge measure would still fail it.

Cost
----

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - transients per constraint point
     - 10.0 to 11.4 with seeded brackets
   * - seconds per transient, 2 processes on 2 cores
     - 1.05 to 1.38 (tt_1v80 constraints), 1.43 to 1.91 (tt_0v80 constraints), 2.34 and
       3.22 (NLDM)
   * - characterisation parts, process time summed
     - 30 minutes at tt_1v80 and 44 minutes at tt_0v80, plus 224 transients of unseen-point
       runs
   * - ``make test``
     - 190 tests passed and 6 expected failures in 140 s
   * - ``.ci/run`` wall time, 2 cores
     - 2775 s

The 2-core run is over the plan's 40-minute target for the sample, though under the
specification's 60-minute limit for CI, so ``flop-slack:budget:ci-two-cores`` stays in
signoff/pending with this figure. Other jobs ran on the other six cores during its first 20
minutes. Counting access resistance once did not make a transient cheaper. In a paired run
of the tt_1v80 setup_rise part with the code of commit 4e75db8, one process on each of two
idle cores with the same time
step and an empty cache, a transient took 0.89 s with ``nrd=0 nrs=0`` and 0.87 s with the
models' default. The inv_1 also lost its double-counted resistance, so FO4 at tt_1v80 fell
from 111.2 ps (clean-clone CI run of commit 3ee1b4f) to 104.3 ps and the step became 7%
finer.

.. include:: results_tables.rst
