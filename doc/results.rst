Results
=======

These are the results of the sample, the ten cells of config/cells.toml at tt_1v80 and
tt_0v80. Unless a paragraph names another run, every figure comes from one build, the cold run
of commit 9d1dda3: ``make -j7 cells`` in a clone on its sources with an empty cache, ``make -j8
cells`` once more for the merges and gates (the first pass ran the merges of the combinational
cells before the venv existed, which 4cbf61d repaired), ``make subset-libraries``, and
``signoff run signoff/sample_committed.toml`` on the libraries it wrote. For its first 30
minutes the side-state check on the committed samples of 1ad78b0 (``make -j2
committed-states``) ran beside it, so nine or ten processes shared the 8 cores. The tables in
results_tables.rst were generated from that build by ``flop-slack results``.

Sign-off
--------

``signoff run signoff/sample_committed.toml`` on the committed per-cell libraries ended in
``SIGNOFF PASS``: the liberty check 68 of 68 items, the logic check 20 of 20 (every cell at
both cvs, on our netlists), the reference check 1 of 1 and the arc check 420 of 420. Its
direct runs of delay and slew agree with our tables at every item, on and between grid
points (last table of results_tables.rst). Its liberty check notes one arc left out,
dlxtp_1's setup of D at tt_0v80, which is listed (below). It judged every setup, hold,
recovery, removal and pulse width roughly, at one grid point each, and all passed, the setup
and hold of SCE storing either level.

The median error of delays and slews against the kit's tt_025C_1v80 tables is 7.24% over
5444 entries of the ten cells, against the specification's 10%. By cell it is 4.45%
(clkbuf_4), 6.83% (dfrtp_2), 6.88% (a21oi_1), 7.47% (mux2_2), 7.55% (sdfxtp_1), 7.60%
(nand2_1), 7.95% (dlxtp_1), 8.49% (dfxtp_1), 9.13% (inv_1) and 10.14% (edfxtp_1). The
specification's bound is on the median of the corner, not of a cell. dfrtp_2 moved from
5.25% in the samples of 1ad78b0 because its clear arc's fall transition now takes CLK high's
larger value at every point. By table kind, and as a histogram with the shared bin edges,
the comparison is in results_tables.rst. rise_transition is still the kind furthest from the
kit, 12.6% slower at the median, for the reason given below. signoff puts our constraints
18.8% from the kit's at the median and does not judge them.

Left out and unmet
------------------

Every cell is written at both cvs. One timing group is left out of a written library, and
stands in signoff/pending with its error:

* dlxtp_1 D setup_falling at tt_0v80. After two rounds of refinement, the midpoint at a GATE
  slew of 31.65 ns and a D slew of 13.16 ns missed the unseen-point bound on the written
  rise_constraint table by 2485.1 ps against 2070.9 ps (1.20 times), as in the run of 794be58.

Twenty-nine written groups still have interval midpoints over the 2% refinement limit after
two rounds, all within the accuracy bound, each listed as a ``/refinement`` row. The worst is
2.13 times the limit (dlxtp_1's D hold_falling at tt_0v80). Four are new in this run, all at
tt_1v80: edfxtp_1's DE setup_rising (1.71 times) and DE hold_rising, both now over both DE
states, and edfxtp_1's D hold_rising and dfrtp_2's D hold_rising (1.00 times each), which sit
at the limit and crossed it with the fresh extraction. ``make check-unseen`` held every
written constraint and pulse-width table to its refinement misses and to its unseen points,
353 points in all, every one within its bound. The largest share of the bound was 0.85
(dlxtp_1's D hold_falling at tt_0v80), 0.66 on sdfxtp_1 and 0.69 on edfxtp_1. The direct
run at every written max_capacitance gave max_transition within its bound at all 20 outputs,
the largest miss 4.4 ps against 75 ps (a21oi_1 at tt_1v80).

Quarter-step checks
-------------------

Every quarter-step check passed at both cvs (the quarter-step table of results_tables.rst),
those of the new cells included: every arc of the five combinational cells, the clock-to-Q,
D hold_fall and pulse widths of both new flops, and edfxtp_1's DE setup_fall, the keep rule,
which searches the state that gave the node.

Scan and enable flops
---------------------

Every table of sdfxtp_1 and edfxtp_1 with a choice of side state ran all of its states at
every node, refinement midpoint and unseen point, and took the larger value at each (the
side-state table of results_tables.rst lists the states of every part). ``make
check-states`` then ran every state once more at every node of the 3×3 grid of each written
table, 18 state-nodes a table, and found none that needs more than the written value by over
its bound. The samples of 1ad78b0, whose tables stood on one state picked at two nodes, missed
there in three groups at tt_1v80 (``make committed-states``):

.. list-table::
   :header-rows: 1

   * - group
     - state and node
     - needs
     - 1ad78b0 wrote
     - bound
     - written now
   * - sdfxtp_1 SCE setup_rising, fall_constraint
     - D = 0, SCD = 1; CLK 10 ps, SCE 1500 ps
     - 707.1 ps
     - 648.3 ps
     - 15.4 ps
     - 707.2 ps
   * - edfxtp_1 DE setup_rising, fall_constraint
     - D = 0 stored with D = 1; CLK 1500 ps, DE 122.5 ps
     - 170.8 ps
     - 83.9 ps
     - 29.0 ps
     - 169.9 ps
   * - edfxtp_1 DE hold_rising, fall_constraint
     - D = 1 stored with D = 0; CLK 1500 ps, DE 122.5 ps
     - −70.7 ps
     - −162.4 ps
     - 28.3 ps
     - −70.4 ps

Between the nodes the same tables moved by up to 7.7 times half the unseen-point bound
against the samples of 1ad78b0 (``scripts/sample_agreement.py``); every other constraint
table of the two flops stayed within half its bound. sdfxtp_1's four clock-to-Q states lie
within 0.1 ps of one another, so its clock-to-Q tables lie within a twentieth of half
the bound of the former ones.

edfxtp_1's D and DE hold_fall at tt_0v80 pass at the floor of minus half the long margin at
the point of 1.07 ns clock slew and 161 ns data slew, and are searched on down to the long
margin. The middle point of each table beside the kit's, and the pass-fail offsets, are in
results_tables.rst.

Combinational cells
-------------------

All 11 arcs of the five cells are written at both cvs, each from 7 × 7 nodes refined as a
clock-to-Q table is. mux2_2's A0 and A1 arcs and a21oi_1's B1 ran every state at every point,
and each table took its own slowest state. At tt_1v80, 122.5 ps input slew, A0's X falls
324.4 ps after it with A1 = 1 and 305.8 ps with A1 = 0 in the run of 512684c, but its
fall transition is 80.4 ps with A1 = 0 and 75.1 ps with A1 = 1, so the two tables take
different states. a21oi_1's B1 rise transition at tt_0v80 is the one table of these cells
that moved against the samples of 1ad78b0, which had taken A1 = 1 and A2 = 0 alone: at
161.1 ns of B1 slew and 0.5 fF, A1 = 0 and A2 = 1 needs 29.70 ns where 26.55 ns was written
(``make committed-states``), 2.1 times the bound, and seven grid nodes missed so. The second
measure of pin capacitance (below) covers one input of each.

Yosys mapping
-------------

``make check-mapping`` mapped ``tests/cases/counter_arst.v`` onto both written libraries with
4 dfrtp_2, 30 nand2_1, 19 inv_1 and 7 a21oi_1, and Icarus Verilog found the mapped netlist
equal to the RTL at all 400 samples of 200 cycles. CI runs the same check on the library it
rebuilds and on the committed per-cell libraries of each cv, joined.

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
one of results_tables.rst. Removal and the latch's setup and hold lie within 7.1% of the kit's
values there, but dfrtp_2's recovery, which lets RESET_B release 178 ps after
the clock edge where the kit allows 220 ps. A removal or latch hold passes only when Q keeps
its value, so its own rule and the pass-fail rule give the same value within the search
tolerance.

The clear arc of dfrtp_2 runs both CLK levels at every point, and each of its two tables
takes its own larger value. At tt_1v80, 10 ps RESET_B slew and 95.81 fF, the written delay,
422.8 ps, is CLK low's, and the fall transition, 255.4 ps, is CLK high's. The samples of
1ad78b0 had built the table on CLK low alone there and wrote 238.7 ps of fall transition, which
missed CLK high by 1.3 times the bound at five slews of that load.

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
   * - sdfxtp_1
     - 138.42 fF
     - 109.92 fF
   * - edfxtp_1
     - 140.48 fF
     - 109.88 fF
   * - dlxtp_1
     - 138.00 fF
     - 109.93 fF
   * - clkbuf_4
     - 493.40 fF
     - 440.04 fF
   * - mux2_2
     - 266.19 fF
     - 220.21 fF
   * - a21oi_1
     - 66.00 fF
     - 48.13 fF
   * - inv_1
     - 141.58 fF
     - 110.00 fF
   * - nand2_1
     - 140.50 fF
     - 108.84 fF

max_transition is the top of the slew index, 1500 ps at tt_1v80 and 161.13 ns at tt_0v80. A
combinational output takes the load at which its slowest edge over every arc and side state
reaches it. Each search took 3 or 4 runs of every arc and state. The direct runs at every
written max_capacitance are under Left out and unmet.

Pin capacitance
---------------

Every input takes the largest value over every level of the other inputs. On dfxtp_1,
dfrtp_2 and dlxtp_1 the side states change it by less than 0.01 fF on every pin, but on the
new cells by up to 0.87 fF: a21oi_1's B1 draws 2.57 fF where its edge switches Y and about a
third less where A1 and A2 hold Y low, and sdfxtp_1's SCE draws 4.22 fF with D = 0 and
SCD = 1 against 3.53 fF with D = 1 and SCD = 0 (results_tables.rst). The second measure, the capacitor that gives an inv_1 the same
delay, came out at these ratios to the charge value at tt_1v80, one pin of every cell:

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
   * - sdfxtp_1 SCE
     - CLK 1, D 0, SCD 1
     - 0.804
     - 0.735
   * - edfxtp_1 DE
     - CLK 0, D 1
     - 0.848
     - 0.767
   * - clkbuf_4 A
     - none
     - 0.880
     - 0.722
   * - mux2_2 S
     - A0 0, A1 1
     - 0.875
     - 0.787
   * - a21oi_1 B1
     - A1 1, A2 0
     - 0.821
     - 0.757
   * - inv_1 A
     - none
     - 0.881
     - 0.779
   * - nand2_1 B
     - A 1
     - 0.892
     - 0.805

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
+14.5% and +19.2% in the clean-clone CI run of commit 7333b2f, and over dfxtp_1, dfrtp_2 and dlxtp_1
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
per-part tables of the sample's build, which ran cold, are in results_tables.rst. Those of the
cold run of 794be58 are in that file as commit 811870b holds it. The runs compared below are
in results_cost.rst.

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
4.3, its misses about 2 and its references about 1 (the role table of results_tables.rst at
commit 811870b).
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

**The seven new cells.** The build that made the samples took most of its transients from
the cache, so the new cells were characterised once more, cold, in a clone on the sources of
commit ce9315b with an empty cache (``make -j6`` of every part and unseen record of the seven
cells at both cvs, every simulating recipe timed by ``/usr/bin/time``). That code still
stopped edfxtp_1's D and DE hold_fall at tt_0v80 at the old floor and searched both DE states
in the DE setup_fall quarter-step check, so those three parts and their unseen points were
run once more, cold, in a second clone on the sources of 7014de1. CPU-seconds and simulated
transients, parts and unseen points together:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_1v80 CPU-s
     - tt_1v80 transients
     - tt_0v80 CPU-s
     - tt_0v80 transients
   * - sdfxtp_1
     - 6854
     - 5127
     - 8083
     - 5876
   * - edfxtp_1
     - 4000
     - 3304
     - 6697
     - 4361
   * - mux2_2
     - 723
     - 1146
     - 796
     - 1089
   * - a21oi_1
     - 288
     - 972
     - 435
     - 1269
   * - clkbuf_4
     - 160
     - 204
     - 281
     - 295
   * - nand2_1
     - 215
     - 877
     - 244
     - 851
   * - inv_1
     - 102
     - 443
     - 119
     - 536

The CPU figures at tt_1v80 overstate the cost. Those parts ran while the sample's own build
kept the other cores busy, up to 15 processes on 8 cores, and they took about twice the CPU
of the same parts in the sample build's first pass with 8 processes (sdfxtp_1's D
setup_rise 348 against 173 s, D hold_rise 502 against 252 s). The tt_0v80 parts ran 6
processes on 6 cores. The transients do not depend on the load. sdfxtp_1 simulates about 3.4
times the transients of dfxtp_1 and edfxtp_1 about 2.2 times (1520 at tt_1v80 in the
side-by-side run), against the plan's twice each.

**The run of 9d1dda3.** The build of this page was cold, so every cell is costed from its own
records, parts and unseen points together (``make -j7``, every part one process):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_1v80 CPU-s
     - tt_1v80 transients
     - tt_0v80 CPU-s
     - tt_0v80 transients
   * - dfxtp_1
     - 805
     - 1668
     - 942
     - 1672
   * - dfrtp_2
     - 1967
     - 2870
     - 2495
     - 3018
   * - dlxtp_1
     - 869
     - 1897
     - 819
     - 1895
   * - sdfxtp_1
     - 6840
     - 8605
     - 6666
     - 8842
   * - edfxtp_1
     - 2515
     - 4520
     - 3513
     - 4305
   * - clkbuf_4
     - 62
     - 204
     - 168
     - 295
   * - mux2_2
     - 305
     - 1146
     - 457
     - 1089
   * - a21oi_1
     - 218
     - 1853
     - 479
     - 2467
   * - inv_1
     - 38
     - 443
     - 65
     - 536
   * - nand2_1
     - 94
     - 877
     - 133
     - 851

sdfxtp_1 simulated 8123 transients at tt_1v80 against 5127 in the cold run of ce9315b, and
edfxtp_1 4203 against 3304, because every table with a choice of state now runs both. A
constraint table with one side state took 10.4 to 14.2 simulated transients per grid node,
the median 11.8 at tt_1v80 and 12.6 at tt_0v80 over 18 tables, and one over both states 21.7
to 31.1, the median 24.8 and 26.9 over 16 tables. The CPU figures at tt_1v80 are lower than
those of the earlier cold runs above for the same code (dfxtp_1 805 s against 1347 s in the
run of 794be58), so this machine ran the work faster than those did, and the ratios to the
first pass of 5311787 are not comparable across the two.

**Budget.** ``flop-slack budget tt_1v80 tt_0v80`` on this build gives a cold cv of the ten
cells at 3.81 CPU-hours at tt_1v80 and 4.37 at tt_0v80, 4.09 at the mean, sdfxtp_1 alone 1.88
of them. It reads no warm cv, so it costs a warm cv as a cold one and one ss sweep of five
cold and fifteen warm cvs at 81.8 CPU-hours, 10.2 hours on 8 cores. With warm cvs at
dfxtp_1's measured 0.91 of its cold cost (the warm run above), worked by hand, the sweep
comes to 76.3 CPU-hours, 9.5 hours on 8 cores, against the goal of 2 hours. It stands in
signoff/pending as ``flop-slack:budget:sweep-cost``, with the cold, per-node and warm figures
in three more budget rows.

**Agreement with the samples before.** ``scripts/sample_agreement.py`` read the new
libraries at the index points of the samples of 1ad78b0. At tt_1v80, 36 of 6349 points differ
by more than half of their bound, all in the four groups that now take the other state:
dfrtp_2's clear fall transition, sdfxtp_1's SCE setup_rising and edfxtp_1's DE setup_rising
and hold_rising fall_constraint tables. At tt_0v80, 10 of 6634 do, all in a21oi_1's B1 rise
transition. Every other table stays within half its bound.

**CI.** The CI subset gained edfxtp_1's DE setup group (both pass rules, two side states)
and the arcs of inv_1 and nand2_1. In the 2-core run of 7014de1 its parts and unseen points
took 3416 process-seconds beside the tests, 979 of them the new parts, and the whole of
``.ci/run`` took 2214 s, within the 45 minutes.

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
   * - ``.ci/run`` on a clean clone of commit 7014de1, 2 cores (``taskset -c 0,1``), empty
       HOME, with the new cells in the CI subset, while another job kept the other six cores
       busy
     - 2214 s, green, with ``SIGNOFF PASS`` for both configurations (48 of 48 and 420 of 420
       arc items), unseen-point gate 47 of 47, limit gate 5 of 5, and the mapping check
       passed on the rebuilt library and on both cvs of the committed ones. ``make test``
       gave 1132 passed and 6 expected failures in 974 s beside the subset
   * - ``.ci/run`` on a clean clone of commit 39ab431, 2 cores (``taskset -c 0,1``), empty
       HOME, with every side state at every point and the side-state check
     - 1435 s, green, with ``SIGNOFF PASS`` for both configurations (48 of 48 and 420 of 420
       arc items, ``[[rebuilt]]`` 5 of 5), unseen-point gate 53 of 53, limit gate 5 of 5,
       side-state check 232 state-nodes with no miss, and the mapping check passed on the
       rebuilt library and on both cvs of the committed ones. The subset's parts, unseen
       points and side-state checks took 2410 process-seconds beside the tests. ``make test``
       gave 1141 passed and 6 expected failures in 681 s beside the subset

.. include:: results_cost.rst

.. include:: results_tables.rst
