Results
=======

These are the results of the first sample, sky130_fd_sc_hd__dfxtp_1 at tt_1v80 and tt_0v80.
Unless a paragraph names another run, every figure comes from one run: ``.ci/run`` on a clean
clone of commit 3ee1b4f, on the 8-core development machine, followed by
``signoff run signoff/kit_tt_1v80.toml`` on the same build. The tables in
results_tables.rst were generated from that build by ``flop-slack results``.

Sign-off
--------

``signoff run signoff/sample.toml`` ends in ``SIGNOFF OPEN``. At tt_0v80 every check that
applies passes: OpenSTA and Yosys read the library, the logic of the transistor netlist
matches the ff group, and all 14 arc items pass. Signoff's direct runs of delay and slew
agree with our tables within 0.8% (the last table of results_tables.rst), its pin
capacitances agree with ours within 0.6%, and the cell works at each of its sampled setup and
hold values and is disturbed 30% short of them. The kit ships no library at 0.80 V, so there
is no kit comparison at tt_0v80.

The tt_1v80 library misses the kit comparison. Its delays and slews are 14.67% from the
kit's tables at the median of 196 entries, against the specification's 10% for extracted netlists.
The library is therefore left out of the sample, and the corner stands in signoff/pending as
``sample:liberty:tt_1v80/present``. ``signoff run signoff/kit_tt_1v80.toml`` repeats the
measurement and ends in ``SIGNOFF FAIL`` until the miss is closed. Everything else about the
tt_1v80 library passes in that run (liberty, logic and all 14 arc items).

Why tt_1v80 misses the kit
--------------------------

Our tables are slower than the kit's in every table, by a median of 8% (cell_rise) to 26%
(rise_transition). The cause is the extracted resistance, not the capacitance or the method:

* Shorting every resistor of our dfxtp_1 netlist gives exactly the delays of the C-only
  netlist from the same Magic run, at three grid points. The capacitance rebuild of the
  extraction (design review R12) is therefore consistent.
* A one-off run with the code of commit cdb5414 characterised the NLDM tables on the C-only
  netlist, wrote them to a library with no constraint arcs, and gave it to signoff with that
  netlist. The median against the kit was 5.6%.
* The resistors that matter are the kit's own extraction rules in Magic: 585 ohm for each
  licon contact on p+ diffusion, 185 ohm on n+ diffusion, and li1 at 12.8 ohm per square. On
  Q the pull-up reaches the pin through 319 ohm and the pull-down through 129 ohm.

The kit's tables therefore match a view of the layout without wiring resistance. The
specification allows a wider bound with a measured reason, but signoff holds extracted
netlists to 10% and takes no wider bound, and an accuracy check may not stand on the pending
list. The corner stays left out until that is settled.

Constraints
-----------

Each constraint table started on a 3 x 3 grid and gained the arithmetic middles of both axes
wherever the centre of an interval cell missed bilinear interpolation by more than 2% of
clock-to-Q or 1 ps. All eight tables (two cvs, setup and hold, rise and fall) were refined to
5 x 5 this way. The unseen-point gate then ran 24 direct bisections, three a table, and all
passed. The largest error was 4.9 ps against a 26 ps bound at tt_1v80 and 1.29 ns against a
4.58 ns bound at tt_0v80. An error of exactly zero means that the direct bisection ended on
the table value itself, because its bracket is centred on that value and the error is only
resolved to the bisection's tolerance, a tenth of the bound.

The pass-fail offset, where the flop stores the wrong value, is reported beside the 5%
pushout at the middle point of each table. The pushout needs 3.5 to 59 ps more margin than
pass-fail at tt_1v80, and 0.8 to 12.5 ns more at tt_0v80. The write-1 hold (hold_fall) shows
the largest gap at both cvs.

Time step
---------

The maximum step is a sixteenth of the smallest of FO4 and the FO4 stage's output slews:
4.58 ps at tt_1v80 and 267 ps at tt_0v80. A clock-to-Q point whose faster output edge spans
fewer than 10 such steps is run again at a tenth of that edge. With that rule and the second
checked point, the nldm part simulated 188 transients at tt_1v80 and 208 at tt_0v80, against
134 at each in the clean-clone CI run of commit 36d73b2, which had neither. At a quarter of the step, clock-to-Q and the
transitions moved by at most 0.32% at the middle grid point (tt_0v80 fall transition) and
0.41% (0.09 ps against the 0.2 ps floor) at the sharpest slew and lightest load (tt_1v80 fall
transition). The write-1 hold at the middle point did not move at all at the check's
resolution, a hundredth of its bound, at either cv. An earlier run of the code of commit
e8ee735, with a step of FO4/16, moved the tt_0v80 fall transition by 1.8%, which is why the
step now follows the faster FO4 edge (design review R13).

Pin capacitance
---------------

By charge over swing, CLK is 2.037 fF and D is 1.830 fF at tt_1v80, and 1.71 fF and 1.575 fF
at tt_0v80. Signoff's own charge measurement agrees within 0.6%. The second measure at
tt_1v80, the capacitor that gives an inv_1 the same delay, is 0.82 and 0.81 of the charge
value for D rise and fall and 0.82 and 0.74 for CLK. The check passes ratios from 0.6 to
1.2. This band was set after the first measurement, whose ratios are these, because the
equal-delay load leaves out the Miller charge drawn after the pin's 50% crossing. A factor of
2 in the charge measure would still fail it.

Cost
----

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - model load
     - 8 to 14 s per process
   * - transients per constraint point
     - 10 to 11.4 with seeded brackets
   * - seconds per transient, 8 processes on 8 cores
     - 0.8 to 1.1 (tt_1v80 constraints), 1.2 to 1.6 (tt_0v80 constraints), 1.9 and 2.6 (NLDM)
   * - characterisation parts, process time summed
     - 60 minutes, plus 224 transients of unseen-point runs
   * - ``make test``
     - 162 tests passed and 1 expected failure in 110 s
   * - ``.ci/run`` wall time, 8 cores
     - 961 s
   * - ``.ci/run`` wall time, 2 cores (``taskset -c 0,1`` on a second clean clone of 3ee1b4f)
     - 2629 s

The 2-core run is over the plan's 40-minute target for the sample, though under the
specification's 60-minute limit for CI. This stands in signoff/pending as
``flop-slack:budget:ci-two-cores``.

.. include:: results_tables.rst
