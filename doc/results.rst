Results
=======

These are the results of the sample, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_2 and
sky130_fd_sc_hd__dlxtp_1 at tt_1v80 and tt_0v80. Unless a paragraph names another run, every
figure comes from one run: ``make -j8 cells`` and ``make subset-libraries`` in a clone on the
sources of commit 794be58, started from an empty cache on the 8-core development machine,
and ``signoff run signoff/sample_committed.toml`` on the libraries it wrote. Commit ff53e01
then tidied the benches without changing a stimulus, so ``make cells`` was run again in the
same clone on its sources. Every transient of the sample cvs came from the cache, and the
libraries it wrote, committed under samples/, equal those of 794be58 but for the recorded
input digests. signoff ran again on them with the same result. The tables in
results_tables.rst were generated from that build by ``flop-slack results``. The cost figures
also come from a side-by-side run of the code of commits 59cafc3 and 795b55b, and from a warm
and a cold run of dfxtp_1 at tt_0v70, each named under Cost.

The run of 794be58 is the first with the search of doc/design.rst (Search), shared
references, the cut windows and the coarser search step. Read at the committed index points
of the samples it replaced (made by the run of 1ab5183) with OpenSTA's interpolation, its
libraries agree with them within half of each point's unseen-point bound at all 2588 points
of both cvs (``scripts/sample_agreement.py``). The largest difference is 0.49 of that half
bound, dfxtp_1's hold_rising fall_constraint at tt_0v80 (407.1 ps), and at tt_1v80 it is 0.32
of it (dfrtp_2's hold_rising fall_constraint, 2.66 ps). The delays and transitions moved by
at most 0.09 of their half bound.

Sign-off
--------

``signoff run signoff/sample_committed.toml`` on the committed per-cell libraries ended in
``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - cell
     - cv
     - logic
     - liberty
     - arc items passed
   * - dfxtp_1
     - tt_1v80
     - pass
     - pass
     - 16 of 16
   * - dfxtp_1
     - tt_0v80
     - pass
     - pass
     - 16 of 16
   * - dfrtp_2
     - tt_1v80
     - pass
     - pass
     - 24 of 24
   * - dfrtp_2
     - tt_0v80
     - pass
     - pass
     - 30 of 30
   * - dlxtp_1
     - tt_1v80
     - pass
     - pass
     - 23 of 23
   * - dlxtp_1
     - tt_0v80
     - pass
     - pass
     - 21 of 21

signoff's liberty check notes one arc left out, dlxtp_1's setup of D at tt_0v80, which is
listed (below). Its direct runs of delay and slew agree with our tables at every item (last
table of results_tables.rst). For dfrtp_2's clear arc it ran both CLK levels. Every
table value of that arc now lies inside the range it gives, but the middle point's delay at
tt_1v80, 0.05% above it (239.5 ps against 235.7 to 239.4 ps), and each transition sits at the
top of its range, as each table takes its own slower level. It judged every setup, hold,
recovery, removal and pulse width roughly, at one grid point each, and all passed. For pulse
widths it chose the first grid point (10 ps at tt_1v80), where no pulse is clipped.

The median error of delays and slews against the kit's tt_025C_1v80 tables is 7.61% over 912
entries of the three cells, against the specification's 10%, as in the run of 1ab5183. By
table kind, and as a histogram with the shared bin edges, the comparison is in
results_tables.rst. rise_transition is still the kind furthest from the kit, 16.7% slower at
the median, for the reason given below. signoff puts our constraints 18% from the kit's at the
median and does not judge them.

Left out and unmet
------------------

One timing group is left out of a written library, and stands in signoff/pending with its
error:

* dlxtp_1 D setup_falling at tt_0v80. After two rounds of refinement, the midpoint at a GATE
  slew of 31.65 ns and a D slew of 13.16 ns missed the unseen-point bound on the written
  rise_constraint table by 2485.1 ps against 2070.9 ps (1.20 times). The run of 1ab5183 left
  it out at the same point, 1.22 times.

Twelve written groups still have interval midpoints over the 2% refinement limit after two
rounds, all within the accuracy bound, one more than before (dfrtp_2's setup_rising at
tt_0v80, one midpoint at the limit). The worst is 2.25 times the limit (dlxtp_1's
hold_falling rise_constraint at tt_0v80). Each is listed as a ``/refinement`` row. ``make
check-unseen`` held every written constraint and pulse-width table to its refinement misses
and to its unseen points, 152 points in all, every one within its bound. One latch hold run
at tt_0v80 (dlxtp_1's hold_rise) was still moving inside its band after six settling times,
and counted as failing (doc/design.rst, Pass rules).

Quarter-step checks
-------------------

Every quarter-step check passed at both cvs (the quarter-step table of results_tables.rst).
The searched kinds now run at twice the clock-to-Q step, so their checks compare an eighth of
FO4 with a thirty-second. At tt_1v80 the largest move of a searched value was 0.33 ps, on
dlxtp_1's setup_rise, against a limit of 1.78 ps. At tt_0v80 it was 35.1 ps on dfrtp_2's
removal, against 187.2 ps, and the clock-to-Q and transition checks moved at most 62% of
their limit (dlxtp_1's fall_transition, 6.83 ps against 10.94 ps).

Stays runs
----------

``scripts/stays_settling.py`` bisects removal and latch hold at the middle point of tt_0v80
(13.16 ns on both pins) from the flow's records and cache, under three rules: the band alone,
as at commit 59cafc3, the band with the rest check and six settling times for a rerun, as
now, and the same with twelve. Its bisection is not seeded, so it need not end on a table's
own node. It was run once on the build of the full run of 48ef410, whose removal and latch
hold records the run of 1ab5183 repeats from the cache.

.. list-table::
   :header-rows: 1

   * - part
     - band only
     - rest, 6 settling times
     - rest, 12 settling times
     - bound
     - reruns with 6
   * - dfrtp_2 removal_rise
     - 37.979 ns
     - 38.143 ns
     - 38.143 ns
     - 1.872 ns
     - 1 of 15 runs
   * - dlxtp_1 hold_rise
     - −18.661 ns
     - −18.169 ns
     - −18.169 ns
     - 2.071 ns
     - 2 of 16 runs
   * - dlxtp_1 hold_fall
     - 0.794 ns
     - 0.794 ns
     - 0.794 ns
     - 1.417 ns
     - none

The rest check moves removal by 0.16 ns and the D-rising latch hold by 0.49 ns, both to the
safe side, and twelve settling times give the same value as six. The script was not run again
on the search of 794be58. The written middle values of that run are 38.14 ns for removal and
−18.29 ns for the latch hold, within 0.13 ns (7% of the bound) of the values of 1ab5183,
38.26 ns and −18.17 ns. The review of main at 59cafc3 found −18.16 ns for the latch hold with
500 ns more run, and 38.69 ns for removal, but it also gave 38.59 ns for removal at a normal
run's end, where we had 38.08 ns, so most of that gap is between its deck and ours and not in
the run length.

New arcs
--------

The constraints at the middle point of each table beside the kit's are in the last table but
one of results_tables.rst. Removal and the latch's setup and hold lie within 6% of the kit's
values there, but dfrtp_2's recovery, which lets RESET_B release 178 ps after
the clock edge where the kit allows 220 ps. A removal or latch hold passes only when Q keeps
its value, so its own rule and the pass-fail rule give the same value within the search
tolerance.

The clear arc of dfrtp_2 runs both CLK levels at the middle and the corner point and uses one
level only where it gives the larger value of both tables at both points. At tt_1v80 the
delay was larger with CLK low at the middle point (295.7 against 288.2 ps) and with CLK high
at the corner (1341.6 against 1339.2 ps). At tt_0v80 the delay picked CLK low at both, but the
fall transition picked CLK low at the middle (4524.0 against 3991.5 ps) and CLK high at the
corner (13253.8 against 11521.1 ps, 15% more). So at both cvs every point ran both levels, and
each table took its own larger value. At tt_0v80 the library of 59cafc3 had written the CLK
low transition there.

Every pulse-width table runs over the seven slews of the NLDM index. At tt_1v80 the least
width at 10 ps slew is 164.1 ps (dfxtp_1, CLK high) and 242.1 ps (CLK low), 170.1 and
246.2 ps on dfrtp_2, 300.2 ps for RESET_B low and 179.0 ps for GATE high. From about 120 ps
slew on the least pulse is narrower than its own ramps, a clipped triangle that turns back
before the rail: at 1.5 ns slew a GATE pulse of 392.3 ps with its peak at 58% of the swing
still passes D to Q, against a full pulse of 2.5 ns. The table of every width and peak is in
results_tables.rst.

Output limits
-------------

.. list-table::
   :header-rows: 1

   * - cell
     - max_capacitance at tt_1v80
     - at tt_0v80
   * - dfxtp_1
     - 137.68 fF
     - 109.90 fF
   * - dfrtp_2
     - 274.10 fF
     - 220.55 fF
   * - dlxtp_1
     - 138.00 fF
     - 109.93 fF

max_transition is the top of the slew index, 1500 ps at tt_1v80 and 161.13 ns at tt_0v80.
Each search took 4 runs. The direct run at every written max_capacitance gave max_transition
within 3.8 ps at tt_0v80 and 1.7 ps at tt_1v80, against bounds of 8.06 ns and 75 ps.

Pin capacitance
---------------

Every input takes the largest value over every level of the other inputs. The side states
change it by less than 0.01 fF on every pin (results_tables.rst). The second measure, the capacitor that gives an inv_1 the same
delay, came out at these ratios to the charge value at tt_1v80:

.. list-table::
   :header-rows: 1

   * - pin
     - side levels
     - rise
     - fall
   * - dfxtp_1 D
     - CLK 1
     - 0.822
     - 0.814
   * - dfxtp_1 CLK
     - D 0
     - 0.817
     - 0.741
   * - dfrtp_2 RESET_B
     - CLK 1, D 1
     - 0.970
     - 0.953
   * - dlxtp_1 GATE
     - D 0
     - 0.820
     - 0.744

The check passes ratios from 0.6 to 1.2. RESET_B comes nearer 1, because less of its charge is
Miller charge drawn after its 50% crossing. The charge is taken with Q in whatever state the
ramps leave it, which the design review found 6% low for RESET_B's fall on the kit's
plain netlist (``flop-slack:defect:pincap-stored-state``).

Access resistance by hand
-------------------------

tests/test_access_resistance.py compares the resistance from each Q device's drain to the Q
pin of dfxtp_1 with a count from the .mag layout and the kit's tech file (185 Ω and 585 Ω per
licon cut on n+ and p+ diffusion, 120, 197 and 12.8 Ω per square for ndiff, pdiff and li1).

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

rise_transition is the kind furthest from the kit. On dfxtp_1 all 49 entries were between
+14.5% and +19.2% in the clean-clone CI run of commit 7333b2f, and over the three cells
here they lie between +11.5% and +19.2%.

``scripts/rise_transition_runs.py`` simulates dfxtp_1's Q rising directly at one kit grid
point (clock slew 122.5 ps) at three loads, with our netlist and variants of it. It was run
once at commit 11bd854. Its reading of the kit's table later moved into ``read_tables`` of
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

Cost
----

Every part now records its CPU seconds, the transients it simulated and took from the
cache, the time steps per simulated transient, and the simulated transients by role. The
per-part tables are in results_tables.rst, and the runs compared below are in
results_cost.rst.

**Side by side.** The code of 59cafc3 and that of 795b55b characterised dfxtp_1 cold at
tt_1v80 and tt_0v80, every part and its unseen points, in two clones on the same 8 cores at
once (``make -j4`` each), each from an empty cache, with every simulating recipe timed by
``/usr/bin/time``. At tt_1v80 the new code took 1656 CPU-seconds against 3668 (0.45) and 1520
simulated transients against 2234. At tt_0v80 its hold_fall part failed after 42 runs (T11 in
doc/design_review.rst), so only the other parts compare: 1234 against 3213 CPU-seconds (0.38).
The old code's parts alone took 3394 CPU-seconds at tt_1v80, 0.86 of the 3956 of the first
pass of 5311787, so that first pass ran about 15% slower than this machine runs the same work
today.

**The run of 794be58.** With T11 and T12 repaired, the cold run of 794be58 took these
CPU-seconds, with 8 targets on 8 cores as in the first pass of 5311787:

.. list-table::
   :header-rows: 1

   * - cell
     - cv
     - parts, first pass of 5311787
     - parts, 794be58
     - share
     - with unseen points, 794be58
   * - dfxtp_1
     - tt_1v80
     - 3956
     - 1204
     - 0.30
     - 1347
   * - dfxtp_1
     - tt_0v80
     - 5738
     - 1798
     - 0.31
     - 2001
   * - dfrtp_2
     - tt_1v80
     - 7932
     - 3504
     - 0.44
     - 3766
   * - dfrtp_2
     - tt_0v80
     - 10055
     - 5329
     - 0.53
     - 5676
   * - dlxtp_1
     - tt_1v80
     - 2526
     - 1183
     - 0.47
     - 1303
   * - dlxtp_1
     - tt_0v80
     - 3756
     - 1434
     - 0.38
     - 1576

None of the six meets the target of a quarter. A constraint table took 10.5 to 15.0 simulated
transients per grid node, 12.1 at the median over the 28 tables, against 16 to 20 before and
the target of 7. By role, a table's trials took about 4 runs a node, its node searches about
4.3, its misses about 2 and its references about 1 (the role table of results_tables.rst).
The trials alone set a floor near 4.3 (doc/design.rst, Cost). The means were measured on
their own in probe runs of dfxtp_1's setup_rise at tt_1v80 on the work tree before 795b55b:
the first form of the search with shared references simulated 313 transients where the first
pass of 5311787 had simulated 431, and the search step of an eighth FO4 then halved the time
steps per transient, from 1483 to 774. The clock-to-Q tables, which keep a
sixteenth and take 7 × 7 nodes and 84 trials, are now the largest single part of dfxtp_1
(322 s of 1383 s at tt_1v80), and dfrtp_2's clear table, whose points run both clock levels,
takes 715 and 1503 s.

**Warm start.** dfxtp_1 at tt_0v70 ran warm from the records of the run of 794be58 at
tt_0v80, and cold in a second build beside it, each as ``make -j2`` on the same machine, in
the clone of that run. The five constraint and pulse parts took their seeds, and the nldm,
pins and load parts have none. The warm cell took 1518 CPU-seconds by its records against
1651 s cold (0.92), and 1413 simulated transients against 1656. Its seeded searches missed by
1.9 to 7.5 tolerances at the median per table and by up to 113 at the worst, where the pulse
widths bend at slow slews. With two runs for each of its 64 seeded searches it would have
taken 1316 s, the floor of doc/design.rst (Warm start), which is larger than an eighth of
dfxtp_1's first-pass cost at tt_0v80 (717 s), so the floor is the target and 1518 s misses it
by 15%. Most of the cost lies where no seed reaches: the clock-to-Q table took 380 s and the
unseen points 155 s.

**Budget.** ``flop-slack budget tt_1v80 tt_0v80 --warm tt_0v70`` on that build estimates one
ss sweep of ten cells, five cold and fifteen warm cvs, at 75.4 CPU-hours, 9.4 hours on 8
cores, against the goal of 2 hours. It stands in signoff/pending as
``flop-slack:budget:sweep-cost``, with the cold, per-node and warm figures above in three
more budget rows.

**Agreement with the samples before.** The new libraries were read at the committed index
points of the samples made by the run of 1ab5183 (``scripts/sample_agreement.py``), as the
first section says. No point differs by half of its unseen-point bound, so none is listed.

**CI.** The CI subset is unchanged. Its parts took 1981 CPU-seconds in the 2-core run of
799baf6 (2195 with their unseen points), against 3080 in that of be24046 (the last tables of
results_tables.rst), and the whole of ``.ci/run`` took 1306 s.

.. list-table::
   :header-rows: 1

   * - run
     - figure
   * - ``.ci/run`` on a clean clone of commit be24046, 2 cores (``taskset -c 0,1``), with
       the constraint step checks starting from the table's own node
     - 2020 s, green, with ``SIGNOFF PASS`` for both configurations. ``make test`` gave 732
       passed and 6 expected failures in 681 s beside the subset
   * - ``.ci/run`` on a clean clone of commit 799baf6, 2 cores (``taskset -c 0,1``), empty
       HOME, with the search, the cut windows and the doubling tests
     - 1306 s, green, with ``SIGNOFF PASS`` for both configurations, unseen-point gate 40 of
       40 and limit gate 2 of 2. ``make test`` gave 943 passed and 6 expected failures in
       847 s beside the subset
   * - ``make test`` alone on the tree of commit 799baf6, in the development tree with
       nothing else running on its 8 cores
     - 943 passed and 6 expected failures in 611 s

.. include:: results_cost.rst

.. include:: results_tables.rst
