Results
=======

These are the results of the sample, sky130_fd_sc_hd__dfxtp_1 at tt_1v80 and tt_0v80. Unless
a paragraph names another run, every figure comes from one run: ``.ci/run`` on a clean clone
of commit 7333b2f under ``taskset -c 2-7`` (6 cores) on the 8-core development machine, the
last CI run that built both cvs, while a second CI run used the other two cores. The tables in
results_tables.rst were generated from that build by ``flop-slack results``. The run's only
failure was the test of the committed sample's load index, which then still held the
libraries of commit f50bc35. Its own libraries are the ones now in samples/.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - cv
     - liberty
     - logic
     - arcs (delay and slew, constraints roughly)
     - kit median, delays and slews
   * - tt_1v80
     - pass
     - pass
     - 14 of 14
     - 8.49% of 196 entries, against the specification's 10%
   * - tt_0v80
     - pass
     - pass
     - 14 of 14
     - not compared, the kit ships no 0.80 V library

``signoff run signoff/sample.toml`` ended in ``SIGNOFF PASS`` with both libraries in the
configuration, as it then was. signoff's direct runs of delay and slew agree with our tables
within 0.4% at tt_1v80 and 1.6% at tt_0v80 (last table of results_tables.rst). signoff puts
our constraints 21% from the kit's at the median and does not judge them.

.. list-table:: Kit median error at tt_1v80
   :header-rows: 1

   * - netlist and grid
     - median, 196 entries
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - run
   * - Magic's contacts and diffusion, and the models' default ``nrd = nrs = 0.14/w``
       (counted twice), load index to the kit's 162 fF
     - 14.67%
     - +8.2%
     - +12.1%
     - +26.4%
     - +12.1%
     - clean-clone CI of commit 3ee1b4f
   * - Magic's contacts and diffusion, ``nrd=0 nrs=0``, load index to the kit's 162 fF
     - 8.44%
     - +1.3%
     - +6.5%
     - +18.3%
     - +5.1%
     - clean-clone CI of commit f50bc35
   * - the same, load index to our own top load (137.7 fF)
     - 8.49%
     - +1.2%
     - +6.7%
     - +18.2%
     - +5.4%
     - this document's run
   * - Magic's contact and diffusion resistance zeroed in a tech copy, model defaults
     - 6.76%
     - +3.0%
     - +4.9%
     - +16.7%
     - +1.7%
     - ``scripts/access_comparison.py``, tree at commit ea20a92

Ending the load index at our own top load instead of the kit's 162 fF moved the median by
0.05 points. signoff compares at the kit's grid points, so its last column now lies beyond our
index, where the tables extrapolate in load.

The fourth row is a comparison only, run once by ``scripts/access_comparison.py`` on a tree at
commit ea20a92 whose only other changes were to the ``results`` command. The script was later
changed to take its tech copy from ``tech_copy`` in flop_slack/extract.py, which writes a
byte-identical copy, and was not run again. It writes a copy of the kit's Magic tech file in
which four lines of the typical block are zero (the n+ and p+ diffusion sheets and the licon
contacts on them), extracts inv_1 and dfxtp_1 with it, writes no nrd or nrs, characterises
tt_1v80 in ``build/access`` and runs signoff on it. The resistance summed over the Q net falls
from 454 Ω to 86 Ω, and signoff ends in ``SIGNOFF PASS`` with all 14 arc items passing. It is
nearer the kit, but it would leave the four narrow special_nfet_01v8 devices of dfxtp_1 with
no access resistance at all, because their model carries none (doc/design.rst, Extraction).
The flow keeps the layout's own resistance.

Output limits
-------------

.. list-table::
   :header-rows: 1

   * - cv
     - max_transition (top of the slew index)
     - max_capacitance (top load)
     - search runs
     - direct run at the written max_capacitance
   * - tt_1v80
     - 1500 ps
     - 137.68 fF
     - 4
     - 1499.9 ps, within 75 ps
   * - tt_0v80
     - 161.13 ns
     - 109.90 fF
     - 4
     - 161.13 ns, within 8.06 ns

The kit's Q max_capacitance is 162.058 fF at 1.80 V. Our Q rise transition reaches 1.5 ns at
137.7 fF there, so the kit's limit would have let Q drive about 1.76 ns (the transition at
162 fF in the tables of the clean-clone CI run of commit f50bc35), past the slew index.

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
rise_transition is within a few percent of the kit at the median. rise_transition is 18.2%
slower, and all 49 of its entries lie between +14.5% and +19.2%.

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
slew 122.5 ps, which is also a kit grid point), in the last table but one of
results_tables.rst. In three of the four tables the kit's value lies between our 5% pushout
and our pass-fail offset. The kit's constraint groups carry ``violation_delay_degrade_pct :
10``, a pushout criterion twice ours, which would put its values there. The write-1 hold
(hold_rising fall_constraint) differs most, because our 5% pushout needs 57 ps more margin
than pass-fail there.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v80
     - tt_0v80
   * - written grid, CLK slew by D slew
     - 5 × 5 in all four tables
     - 5 × 5, 5 × 4, 4 × 5 and 4 × 6
   * - midpoints that still missed the 2% bracket test after two rounds
     - 7, measured at most 1.41 times the limit
     - 8, measured at most 1.17 times the limit (one at 0.94)
   * - unseen points, largest error against its bound
     - 4.66 ps against 24.87 ps
     - 886.85 ps against 4729.89 ps
   * - refinement midpoints held to the unseen-point bound by the gate
     - 7, all within it
     - 8, all within it

Each constraint table started on a 3 × 3 grid (the first, middle and last slews of the index)
and was refined for two rounds by interval middles on grid lines. In every table the first
round added the middle of the upper slew interval to both axes. The second round added the
middle of the interval below that, on both axes at tt_1v80 and on one or both at tt_0v80,
where hold_fall also split its top D interval again. A bracket test can miss a point whose
bisected error then lies just under the limit, as one did at tt_0v80. The tables with
midpoints over the limit after the second round are listed in signoff/pending. All lie within the unseen-point bound, and ``make check-unseen`` checked them
against the written tables with the 24 unseen points, 39 points in all. An error of exactly
zero in the unseen table means that the direct bisection ended on the table value, because its
bracket is centred there and the error is resolved only to a tenth of the bound.

In the first run of this refinement, with one round (``make sample`` in the work tree, on the
characterisation code later committed as e9dd6cd), the final check left midpoints up to 3.25
times the 2% limit,
which is past the 5% bound. That led to the second round and to holding the final misses to
the accuracy bound (design review F1).

signoff's own check of constraints is rough: at one grid point per table the cell must work
at the written value and be disturbed 30% short of it. It passed at all eight tables.

Time step and pin capacitance
-----------------------------

The quarter-step checks and the pin capacitances are tables in results_tables.rst. At a
quarter of the step, clock-to-Q and the transitions moved by at most 44% of the check's limit
(tt_1v80 fall transition at the middle grid point, 0.117 ps against 0.266 ps). The write-1
hold at the middle point did not move at tt_1v80 and moved 11 ps against a 177 ps limit at
tt_0v80.

Pin capacitance is the same as before the access-resistance change, because that change
moves no gate. The second measure at tt_1v80, the capacitor that gives an inv_1 the same
delay, came out at these ratios to the charge value:

.. list-table::
   :header-rows: 1

   * - pin
     - rise
     - fall
   * - D
     - 0.822
     - 0.814
   * - CLK
     - 0.817
     - 0.741

The check passes ratios from 0.6 to 1.2. The band was set after the first measurement (the
clean-clone CI run of commit 3ee1b4f, which gave the same ratios), because the equal-delay
load leaves out the Miller charge drawn after the pin's 50% crossing. A factor of 2 in the
charge measure would fail it.

Cost
----

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - transients per constraint table
     - 343 to 439, against 248 to 293 with the earlier single refinement of cell centres
       (clean-clone CI run of commit f50bc35)
   * - seconds per transient, 6 processes on 6 cores
     - 1.04 to 1.43 (tt_1v80 constraints), 1.52 to 2.09 (tt_0v80 constraints), 2.26 and
       2.92 (NLDM)
   * - ``make test``
     - 453 tests passed, 1 failed and 6 expected failures in 205 s
   * - ``.ci/run`` wall time, both cvs, 6 cores
     - 1892 s
   * - ``.ci/run`` with both cvs, 2 cores (``taskset -c 0,1``, clean clone of commit 7333b2f)
     - 3533 s, with other CI runs on the other six cores throughout
   * - ``.ci/run`` with tt_1v80 rebuilt, 2 cores (``taskset -c 2,3``, clean clone of commit
       672c37c)
     - 1685 s, with other CI runs on the other six cores

The second round of refinement and the final check raised the constraint transients by
about half, and with both cvs ``.ci/run`` took 3533 s of its 3600 s on 2 cores. CI therefore
rebuilds tt_1v80 only, and signoff judges the committed tt_0v80 library
(``flop-slack:defect:committed-sample`` in signoff/pending). That brings CI on 2 cores to
1685 s, under the plan's 40 minutes.

.. include:: results_tables.rst
