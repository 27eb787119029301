Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements
and the plan. This table keeps each finding that held, what was done about it, and the test
or run that covers it now. A finding whose part is not built yet says so, and the part
stands in signoff/pending under the key given.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The best-corner fault patches ``worst_corner()``, and the plan used it on both the STA
       and the transistor-level side, so both verdicts moved together. tt and ff at 0.8 V
       also differed by less than the path tolerance.
     - high
     - The path gate takes the transistor-level worst as its own minimum. The sample holds two
       corners at one low voltage whose hold slacks differ by more than the tolerance.
     - Not built yet: ``flop-slack:unbuilt:sta``, ``flop-slack:unbuilt:fault-best-corner``.
   * - R2
     - With only the eight specified cells, Yosys mapped the flops of a counter and then ABC
       found no inverter or two-input gate. At 0.8 V, ``dfflibmap`` stopped on an
       asynchronous reset.
     - high
     - inv_1 and nand2_1 are characterised and written at every cv. The counter is chosen by
       the flops a library holds.
     - Not built yet: ``flop-slack:unbuilt:yosys``. inv_1 is extracted and used for FO4.
   * - R3
     - The CI budget counted only characterisation. The review's recount of the plan, by
       the plan's own rules and without a run, gave about 215 CPU-minutes for the sample.
     - high
     - Pass-fail only at the middle point of each table, targets per cv, cell and part, and
       the sample sized by measured cost.
     - doc/results.rst gives the measured cost of every part and the CI wall time.
   * - R4
     - signoff judges every listed cell at every corner, so one configuration cannot cover
       cvs with different cells.
     - medium
     - One configuration per set of cvs with the same cells.
     - signoff/sample_committed.toml covers tt_1v80 and tt_0v80, which hold the same three
       cells, and signoff/sample.toml the CI subset at tt_1v80 alone. The sweep's generated
       configurations are not built yet (``flop-slack:unbuilt:sweep``).
   * - R5
     - The failing end of a bracket stores the wrong value, so Q never switches, and a
       measurement that raised on a missing edge could not form a bracket.
     - high
     - Measurement returns an outcome (one crossing, none, several) and only ngspice failures
       raise. Every arc kind has its own pass rule.
     - tests/test_measure.py (no crossing and several crossings, ``stays`` either side of
       10%), tests/test_flop.py (a point deep in violation reads as a fail for setup and hold,
       both data edges), tests/test_arcs.py (deep violation and ample margin for recovery,
       removal, latch setup and latch hold at both data levels, and for every pulse, with
       removal and latch hold also against direct runs either side of a bisected value),
       tests/test_samples.py (the committed removal and latch hold values against direct runs
       either side of them).
   * - R6
     - ``option temp`` is dropped at every ``reset`` without a message, so a −40 °C session
       ran at 25 °C.
     - high
     - ``.temp`` is written into the deck text per session and never altered.
     - tests/test_session.py, ``test_cold_session_keeps_its_temperature``: a −40 °C session
       after several resets gives the same delay as a fresh one.
   * - R7
     - Corners that stop capturing drop out of the verdict, and corner spread is taken over
       fewer corners where one stops working.
     - high
     - A capture-failure entry outranks any slack, and ``worst_corner()`` raises on a corner
       that is neither present nor marked failed.
     - Not built yet: ``flop-slack:unbuilt:vmin``, ``flop-slack:unbuilt:sta``.
   * - R8
     - The falling-edge fault dropped arcs instead of moving a slack, and a fault copy could
       reuse results made before the patch.
     - high
     - One clock reference per arc kind (``constraint_reference()`` in flop_slack/flop.py),
       targets that depend on their sources, and a cache key that hashes every included file.
     - Makefile (every target depends on the sources it runs), tests/test_session.py
       ``test_key_follows_included_contents``. The fault itself is not built yet
       (``flop-slack:unbuilt:fault-falling-edge``).
   * - R9
     - In the review's probe on the kit's plain dfxtp_1 netlist at tt 1.80 V, a write-1
       hold moved by 2.2 ps between a 20 ps and a 5 ps step.
     - high
     - The step is FO4/16, and each cell re-runs one delay and one constraint point at a
       quarter step. A miss leaves the cell out.
     - The ``step_check`` entries of every characterisation record, and
       tests/test_library.py for a miss leaving the cell out.
   * - R10
     - The sweep did not fit a session, and a cache that saved every node would have filled
       the disk.
     - high
     - Every deck ``.save``\ s only the nodes it measures, and the sweep is resumable.
     - flop_slack/decks/. The sweep is not built yet (``flop-slack:unbuilt:sweep``).
   * - R11
     - 10% of path delay is tight against per-arc errors at signoff's 5%.
     - medium
     - Tables gain index points where an interval's middle misses bilinear interpolation by
       more than 2% or 1 ps.
     - ``refine_nldm`` and ``constraint_table`` in flop_slack/characterise.py, whose
       findings stand in each record. The path gate is not built yet
       (``flop-slack:unbuilt:path-gate``).
   * - R12
     - A resistance extraction counted the capacitance of every net with resistors nearly
       twice. In a probe of dfxtp_1 made while the review was checked, over the kit's 7×7
       grid at tt 1.80 V, that put clock-to-Q 13% from the kit's tables at the median.
     - high
     - Each net's total capacitance must equal a C-only extraction within 2%. The written
       netlist keeps Magic's resistors and rebuilds its capacitors from the C-only pass.
     - tests/test_extract.py (cases at 2.1% fail and 1.9% pass, a double-counted netlist
       fails, all ten cells extract), and signoff's kit comparison at tt_1v80.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12b
     - With each net's capacitance held to the C-only extraction (R12), dfxtp_1 at tt_1v80
       was still 14.7% from the kit's tables at the median, every table kind slower. In probes
       on a clean-clone build of commit c35f3cf, at the middle of the clock-to-Q table the RC
       netlist was 19 to 26 ps slower than C-only,
       about two thirds of it from Magic's licon-to-diffusion contacts and most of the rest
       from the diffusion between contact and gate. nfet_01v8 and pfet_01v8_hvt carry that
       path a second time through their default ``nrd = nrs = 0.14/w`` (about 125 Ω and
       259 Ω per terminal on the Q devices), so the access resistance was counted twice.
     - high
     - The extraction writes ``nrd=0 nrs=0`` on every transistor, so each device's access
       resistance is counted once, from its own layout. special_nfet_01v8 already defaults to
       zero, so zeroing Magic's share instead would leave those devices with none. The
       netlist check accepts nrd and nrs only at zero and requires both on every device.
       tt_1v80 is back in ``signoff/sample.toml``.
     - tests/test_extract.py (a device without the parameters, a non-zero value just past
       zero, an unknown parameter), tests/test_access_resistance.py (Q drain-to-pin
       resistance against a hand calculation from the layout), and signoff's reference check
       on tt_1v80 in CI on every landing (doc/results.rst).
   * - R13
     - At tt 0.80 V the hvt pull-up sets FO4 (11.2 ns) while Q falls in 2.4 ns, so a step of
       FO4/16 left three steps on that edge, and the quarter-step check missed by 1.8%
       against 0.5%.
     - medium
     - The step is a sixteenth of the smallest of FO4 and the FO4 stage's two output slews.
     - The ``step_check`` entries of the tt_0v80 records.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each holds for a part that is not built yet, so
the rule is written into that part's row of signoff/pending and will be tested when the
part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A hold arc left out of a library at ss 0.80 V leaves OpenSTA with no hold check on
       those paths. The corner is present, so ``worst_corner()`` takes the minimum over the
       other corners, and the voltage can pass.
     - high
     - Every path needs a hold and a setup result at every corner. A missing result is a
       failed verdict that outranks any slack, and names the omitted arc.
     - Not built yet: ``flop-slack:unbuilt:missing-arc-verdict``.
   * - 2
     - edfxtp_1 DE setup with DE falling and D ≠ Q: with ample margin the flop holds its
       value, so Q does not switch and the clock-to-Q rule fails at the passing end.
     - high
     - DE falling setup and DE rising hold pass when Q stays within 10% of the swing of its
       stored value.
     - Not built yet: ``flop-slack:unbuilt:sky130_fd_sc_hd__edfxtp_1``.
   * - 3
     - OpenSTA reports the worse of rising and falling data, while a path runner that
       simulates one data edge can agree with an optimistic table for the other.
     - medium
     - The runner bisects both data edges at the capture pin and compares each with the
       OpenSTA slack for the same edge.
     - Not built yet: ``flop-slack:unbuilt:pathsim``.

Review of the changes made while building
-----------------------------------------

The changes of the first issue (the time step from the FO4 edges, clock-low start with a
storing edge and shorter windows, seeded brackets, refinement of constraint tables, the
pin-capacitance band and the tt_1v80 library left out) went to one fresh reviewer, who saw
only the specification and doc/design.rst. The reviewer probed the kit's plain netlists in
ngspice. Case 4 was repeated here on our extracted dfxtp_1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With tt_1v80 left out, the sample holds no kit-matched corner, so no kit median is
       judged in CI, and ``make sample`` still writes ``build/lib/tt_1v80.lib``.
     - high
     - At first none: leaving the corner out and listing it with its error is the
       specification's rule for a model that misses. Closed with R12b, which puts tt_1v80
       back in ``signoff/sample.toml``, so the kit median is judged in CI on every landing.
     - signoff's reference check on tt_1v80 in every CI run (doc/results.rst).
   * - C2
     - Q's settling allowance (6 FO4 + 0.25 FO4/fF + the clock ramp) is 46.7 FO4 at 162 fF,
       while ss −40 °C at 1.0 V and 0.8 V needs 52.6 and 56.2 FO4, so those points would fail
       and drop the clock-to-Q arc.
     - high
     - A delay point that has not settled runs once more with twice the wait before it
       fails.
     - ``_delay_run`` in flop_slack/flop.py. Not exercised until the ss corner is built
       (``flop-slack:unbuilt:sweep``).
   * - C3
     - The FO4 search starts at 50 ps and grows fourfold up to eight times, which cannot reach
       the 552 ns FO4 of ss −40 °C at 0.8 V.
     - medium
     - A missed window grows the guess eightfold, up to twelve runs.
     - ``measure_fo4`` in flop_slack/characterise.py. Not exercised until the ss corner is
       built.
   * - C4
     - The quarter-step check took only the middle grid point. In the reviewer's probe,
       repeated in a one-off run on our extracted dfxtp_1 during the first issue (its commit
       was not recorded), the fall transition at tt_1v80 at the sharpest slew and lightest
       load moved 0.94% (0.20 ps) between the step and a quarter of it, past 0.5%.
     - medium
     - A delay point whose faster output edge spans fewer than 10 steps runs again at a
       tenth of that edge, and the check now also takes the sharpest-slew, lightest-load
       point.
     - ``step_check`` entries of every nldm record (doc/results.rst),
       tests/test_flop.py ``test_fast_edge_is_run_again_at_a_finer_step``.
   * - C5
     - At tt 0.8 V Q's rise transition at 162 fF is about 235 ns, past the 151 ns written as
       max_transition, so downstream tables would be read outside their index.
     - low
     - Q's max_capacitance is the load at which its slower transition reaches
       max_transition at the middle clock slew, found by its own runs (E1 below), and the load
       index ends there.
     - ``top_load`` in flop_slack/characterise.py, tests/test_limits.py, and
       ``make check-limits`` on every landing.
   * - C6
     - The sweep meets shipped libraries at ss_1v40 as well as the nominal headers.
     - low
     - Every cv whose corner, temperature and voltage equal a shipped library is compared
       with it.
     - Not built yet, written into ``flop-slack:unbuilt:sweep``.
   * - C7
     - Charge over swing gives equal rise and fall capacitance by construction, so the
       equal-delay check cannot see a swapped edge.
     - low
     - None yet. The case is kept as an expected failure and listed.
     - tests/test_pincap.py ``test_swapped_edge_is_caught`` (xfail),
       ``flop-slack:test:pincap-swapped-edge`` in signoff/pending.


Review of counting access resistance once
-----------------------------------------

The change of R12b (``nrd=0 nrs=0`` on every extracted transistor, the netlist check of those
parameters, the per-net resistance summary and the hand calculation) went to one fresh
reviewer, who saw only the specification and doc/design.rst. The reviewer ran Magic and
ngspice probes on this machine and found no high or medium fault. The cases that held are
these. The ten cells use only nfet_01v8, pfet_01v8_hvt and special_nfet_01v8. In the bins
the cells use, rdsmod is 0 and rdswmin, rdw and rsw are 0, so no other model resistance is
counted twice. extresist tolerances from 0.1 to 1000 give the same 193 resistors on dfxtp_1,
and every terminal of every device in the ten cells sits on a resistor. At 1.80 V the change
moves dfxtp_1 clock-to-Q by −5% to −7% at all five corners, and by −0.4% at tt 0.80 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The hand calculation of the Q drain-to-pin resistance (cuts, diffusion from contact to
       gate, li1 to the pin) cannot match Magic within a tight band. extresist joins each
       drain at one point in the middle of the gate edge (``rnode`` at 1385 112 and 1383 397
       in the .res.ext), so current to the outer contacts crosses diffusion along the width,
       and Magic is 1.30 times the hand value on the NMOS and 1.14 times on the PMOS.
     - low
     - The whole-path comparison keeps its 10% band, which catches a factor of 2 or a contact
       left out, and stays in as a listed miss. A second comparison extracts the Q drains
       with diffusion and li1 sheets zeroed in a tech copy, where Magic matches the contact
       term (92.50 Ω and 195.00 Ω) within 0.1%.
     - tests/test_access_resistance.py (strict xfail for the whole path, listed as
       ``flop-slack:test:access-resistance``; the contact-only comparison passes, and one cut
       more or fewer or a doubled per-cut value fails it).
   * - D2
     - The analytic write-1 hold model takes V_a,eff from a DC sweep of the master pull-up
       device found in the extracted netlist. That device now carries ``nrd=0 nrs=0``, so
       swept alone, without its extracted terminal resistors, it has no access resistance.
       At ``|V_gs| = |V_ds| = 1.8 V`` a w = 0.42 µm pfet_01v8_hvt draws 9.1% more current than
       with the model default (0.4% at 0.8 V).
     - low
     - The sweep must include the device's extracted terminal resistors up to the anchors of
       its nets.
     - Not built yet, written into ``flop-slack:unbuilt:model``.


Repairs of the first cells
--------------------------

A review of the first cells read every module and test, broke code in a copy, and ran a
second, independent bisection of the 5% pushout hold and setup, which agreed with the written
tables at 12 of 12 points. Its findings were repaired as follows. Each test named here,
except the OpenSTA reading test of E2, was run against a copy of the code with the line it
guards broken, and failed there. The OpenSTA test shows that a library without a constraint
group is still read, and does not guard the repair itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A cell with no measured limits took the shipped pin's 1.8 V max_capacitance and
       max_transition, the header's default_max_transition stayed the kit's, and the load
       index ended at the kit's max_capacitance, repeating its index digit for digit (R15,
       R19).
     - high
     - Each flop's top load at each cv comes from its own runs (the load part), the index
       ends there, and it is Q's max_capacitance. max_transition is the top of our slew
       index. A limit not measured is not written and the cell is listed. The header's
       ``default_*`` attributes are no longer copied. ``make check-limits`` runs clock-to-Q
       once at each written max_capacitance.
     - tests/test_liberty.py ``test_library_without_limits_holds_no_kit_number``,
       ``test_sample_load_index_is_our_own``, ``test_bad_limit_fails``;
       tests/test_limits.py (secant search just inside and past its tolerance, run limit,
       garbled values); tests/test_gates.py ``test_limit_within_arc_bound``,
       ``test_doubled_or_femtofarad_limit_fails``; ``make check-limits`` in every CI run.
   * - E2
     - With setup_fall failed, setup_rising kept one table and the writer refused the whole
       library (R16).
     - high
     - A timing group is written only with all its tables; otherwise it is left out and
       listed, and the rest of the cell is written.
     - tests/test_library.py ``test_failed_constraint_table_leaves_out_its_group``,
       tests/test_liberty.py ``test_cell_without_constraint_group_is_read_by_opensta``.
   * - E3
     - ``merge_unseen``, ``written_cell`` and the unseen-point gate keyed constraint results
       by timing type, so one pin's check would approve another pin's arc (R16).
     - high
     - Every constraint result and unseen-point record is keyed by pin, timing type and
       table.
     - tests/test_library.py ``test_unseen_check_is_keyed_by_pin`` (either pin failing),
       ``test_merge_unseen_keeps_pins_apart``; tests/test_gates.py
       ``test_record_of_another_pin_fails``.
   * - E4
     - Points added in the last refinement round were never checked, a constraint table
       added both coordinates of a missed cell centre, so a kink in one axis added points on
       the other, and no test failed with refinement disabled.
     - medium
     - One routine refines both table kinds by interval middles on grid lines, adds a miss
       to its own axis only, checks once more after the last round, and returns the misses
       left, which leave the arc out when over the accuracy bound and are listed otherwise
       (doc/design.rst, Grids, and F1 below).
     - tests/test_refine.py (a kink in either axis of either table kind gains its middle
       and nothing else, a point added in the last round is checked, a miss that remains is
       returned), tests/test_library.py
       ``test_remaining_refinement_miss_is_listed_and_written``, tests/test_gates.py
       ``test_unmet_refinement_needs_its_own_row``.
   * - E5
     - The quarter-step constraint comparison, the FO4 search's 25% acceptance and 12-run
       limit, and the settle retry with twice the wait could each be disabled without a test
       failing.
     - medium
     - Tests with stand-in benches, just inside and just past each limit.
     - tests/test_characterise.py ``test_constraint_step_check_both_bisections_succeed``,
       ``test_fo4_accepts_within_a_quarter_of_the_guess``,
       ``test_fo4_gives_up_after_twelve_runs``; tests/test_flop.py
       ``test_unsettled_run_is_run_again_with_twice_the_wait``,
       ``test_second_unsettled_run_fails``.
   * - E6
     - The side-state pick of pin capacitance, the side level of the second measure and
       ``settled()`` at its 10% limit had no test that could fail.
     - medium
     - Each pick is a small function, tested with the larger value in either position.
     - tests/test_flop.py ``test_pin_capacitances_take_the_larger_of_each_edge``,
       tests/test_pincap.py ``test_side_level_takes_larger_rise``, tests/test_measure.py
       ``test_settled_just_inside_and_past_limit``.
   * - E7
     - The extraction checks (placement of rail capacitance by weight, a port on nothing, a
       wrong subcircuit name, a device without four terminals, a net with capacitance where
       C-only has none) had no failing test. Writing them found three faults: a port
       touched only by a capacitor passed, a net in two unjoined pieces passed, and
       ``read_weights`` kept only the last of several rnode lines of one name (the Y pin of
       inv_1 has three), so Y's pin got 5% of its rail capacitance instead of about 31%.
     - medium
     - A port must touch a device or resistor, a net must be joined into one piece by its
       resistors, and repeated rnode weights add.
     - tests/test_extract.py ``test_rail_capacitance_lands_on_subnodes_by_weight``,
       ``test_port_connected_to_nothing_fails``, ``test_port_on_a_capacitor_only_fails``,
       ``test_net_in_two_pieces_fails``, ``test_wrong_subcircuit_name_fails``,
       ``test_device_without_four_terminals_fails``,
       ``test_capacitance_on_a_net_without_c_only_capacitance_fails``,
       ``test_repeated_rnode_weights_add``.
   * - E8
     - ``bisect`` with a NaN tolerance returned an unhalved bracket and ``bound(nan)``
       returned the 2 ps floor, so a garbled clock-to-Q got the smallest bound.
     - high
     - Every non-finite or non-positive tolerance, width, bound, bracket end, guess, slew
       or reference clock-to-Q raises, and the unseen-point gate fails on one.
     - tests/test_bisect.py ``test_unusable_tolerance_fails``,
       ``test_non_finite_bracket_end_fails``; tests/test_unseen.py
       ``test_bound_unusable_reference_fails``; tests/test_flop.py
       ``test_garbled_reference_clock_to_q_raises``,
       ``test_garbled_tolerance_or_width_raises_before_any_run``; tests/test_gates.py
       ``test_garbled_reference_fails``; tests/test_measure.py, tests/test_table.py and
       tests/test_pincap.py for slews, queries and ratios.
   * - E9
     - No seed was set in ngspice, whose models hold agauss terms, and a test failed on wall
       time.
     - low
     - The session writes ``.options seed=1`` and the seed is in the cache key. ``set
       rndseed`` was tried and rejected, because it does not hold the draw across
       ``reset``. No test asserts on seconds.
     - tests/test_session.py ``test_key_follows_seed``, ``test_seed_reaches_ngspice``.
   * - E10
     - Figures in code and in rows R3, R9, R12 and C4 named no run, the README named a
       folder that did not exist, and test names invented kit parts.
     - low
     - Each figure names its run or was removed, and the invented names use nokit.
     - Read, not tested.
   * - E11
     - A corner-voltage name was resolved into header, thresholds, FO4 and step in several
       places per part, and most comments were sentences rather than labels.
     - low
     - ``conditions()`` in flop_slack/characterise.py resolves a cv once into one object that
       the bench, the load search, the limit check and the second pin-capacitance measure
       take. Comments were cut to labels where they only named a step.
     - Style is not checked in CI.


Review of the repairs
---------------------

The repairs above went to one fresh reviewer, who saw only the specification and
doc/design.rst as it stood after E1 to E11, with constraint tables refined for one round.
The reviewer ran its own ngspice bench in a scratch folder, built to the plan's rules on our
extracted netlists, so its figures approximate ours and are not results of the flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A midpoint that still missed after the last round was only listed, and its table
       written. On the write-1 hold of dfxtp_1 at tt_1v80, one round split the D slew
       interval from 122.5 ps to 1.5 ns, and the final check at 466.9 ps missed by 16.97 ps
       against the 16.63 ps unseen-point bound, where none of the three unseen points lies.
       In our own first run of the change (``make sample`` in the work tree, on the
       characterisation code later committed as e9dd6cd), the sample listed misses of up to
       3.25 times the 2% limit, which is past the 5% bound.
     - high
     - A miss left after the last round is judged against the accuracy bound on the table as
       written, and leaves its arc out when over it or unmeasured. ``make check-unseen``
       reads those points from the part records and holds the written table to them.
       Constraint tables get a second round.
     - tests/test_library.py ``test_refinement_miss_just_inside_and_past_the_bound``,
       ``test_refinement_miss_is_judged_on_the_written_table``,
       ``test_unmeasured_refinement_miss_leaves_the_arc_out``; tests/test_gates.py
       ``test_refinement_midpoint_is_held_to_the_bound``,
       ``test_refinement_record_missing_or_unmeasured_fails``.
   * - F2
     - One round of constraint refinement cost more than the plan said, because every miss
       was bisected once to measure it and once more as a node.
     - medium
     - A miss is bisected as a node would be and becomes the node, so no point is bisected
       twice. With the second round of F1 the constraint tables still cost about half again
       as much as before, and both cvs took 3533 s, 59 of CI's 60 minutes, in the 2-core
       clean-clone CI run of commit 7333b2f. So CI rebuilds tt_1v80 only and signoff judges
       the committed libraries, as R17 allows. A committed library that no longer matches
       its inputs fails CI (R18).
     - tests/test_refine.py ``test_constraint_second_round_reuses_measured_misses_as_nodes``;
       ``make check-inputs`` in .ci/run.
   * - F3
     - check-pending reads only the parts left out, so refinement rows would look stale.
     - medium
     - None needed: ``build/lib/CV.left_out.json`` holds the unmet refinement items as well,
       each marked with its check, and check-pending compares both kinds.
     - tests/test_gates.py ``test_unmet_refinement_needs_its_own_row``.
   * - F4
     - edfxtp_1 DE setup and dfrtp_2 removal are checks at which Q must hold its value, so
       a pass rule that needs one Q crossing, and a reference run that must toggle Q, can
       never pass. Keying by pin does not help.
     - medium
     - Each arc kind gets its own pass rule when its cell is built, as R5 and the second
       review's case 2 already require.
     - dfrtp_2's removal and dlxtp_1's latch hold use the stays rule, with the bound scaled
       by the switching reference (tests/test_arcs.py, see R5). edfxtp_1 is not built yet:
       ``flop-slack:unbuilt:sky130_fd_sc_hd__edfxtp_1``.
   * - F5
     - The plan did not say what follows a failed top-load search, and named a row for a
       cell written without limits, which cannot happen.
     - low
     - The load part always writes its record, a failed search fails every part of the
       cell, and the whole cell is left out and listed. The design says so, and the row
       name is gone.
     - tests/test_limits.py ``test_failed_top_load_fails_every_part``.
   * - F6
     - ``make check-limits`` was said to catch a limit taken at another clock slew, but Q's
       transition at the top load moves by less than 0.003% over the slew index, and its
       inputs left out fo4.json.
     - low
     - The claim is dropped, fo4.json is named as an input, and the design says that a
       cached run tests what was written rather than the search.
     - Read, not tested.


Review of the reset and latch cells
-----------------------------------

The plan for dfrtp_2 and dlxtp_1 (doc/design.rst as it stood after the first full run of
these cells) went to one fresh reviewer, who saw only the specification, the task and that
document. The reviewer ran its own ngspice benches in a scratch folder on the kit's plain
SPICE netlists at tt, 1.80 V, so its figures approximate ours and are not results of the
flow. G1, G3 and G10 come from those runs, the rest from reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The bench wrote the full pulse (one ramp time at 50% thresholds) wherever the cell
       still worked at it. The reviewer's dlxtp_1 GATE pulse at 122.5 ps slew still passed at
       0.7 times that width (142.9 ps against 204.2 ps), and at 1.5 ns slew the least width
       was 206.6 ps against a written 2500 ps. signoff checks "disturbed 30% short" at one
       grid point, and in our first run it chose the 10 ps point, which was not at the floor.
     - high
     - Below the full width a pulse is a clipped triangle with the table's slope, and the
       width is bisected down to the narrowest pulse whose peak passes both thresholds by 1%
       of the swing. A cell that still works there fails the point. The record keeps the
       peak. Every part was run again with this bench.
     - tests/test_arcs.py ``test_flop_pulses`` and ``test_latch_gate_pulse`` (a clipped pulse
       of half the full width has its peak at 75% of the swing and does not pass at 10 ps),
       ``test_pulse_of_unknown_kind_or_below_the_narrowest_width_is_refused``.
   * - G2
     - The unseen-point check of a pulse table could not fail between two points at the
       floor, because the floor is linear in slew.
     - medium
     - Gone with G1. In the first run the floor's kink did fail the check once, on dfrtp_2's
       RESET_B pulse at tt_0v80.
     - doc/results.rst (unseen points of the pulse tables).
   * - G3
     - A removal run whose clock falls before the release takes effect measures the clock's
       fall instead of the removal.
     - high
     - None needed. The reviewer read a plan that did not say so, but in our hold and removal
       runs the clock stays high from the measured edge to the end of the run, which
       stretches with the margin. The design now says so.
     - tests/test_arcs.py ``test_removal_against_direct_runs_either_side`` (the clock stays
       high to the end of the run).
   * - G4
     - The CI parts of dlxtp_1 (setup_rise, hold_fall) made no whole group, so the CI library
       had no latch setup or hold arc.
     - high
     - The subset takes whole groups: setup_rise, setup_fall, hold_rise and hold_fall. To
       stay within CI's 45 minutes it then dropped dfrtp_2's RESET_B pulse width, so the
       pulse-width kind is rebuilt on GATE alone.
     - tests/test_subset.py; signoff/sample.toml (its arcs check names the latch groups).
   * - G5
     - ``make ci-sample`` and ``make cells`` wrote records and libraries under the same names
       with different part lists, so one could leave a subset library where a full one
       belongs.
     - high
     - ``make ci-sample`` builds in ``build/ci``.
     - Read, not tested.
   * - G6
     - The input digests left out the device models, the shipped Liberty header and
       libngspice, so a kit or simulator update would leave a committed file stale and pass.
     - medium
     - Each per-cell library also records the model library, every file its section
       includes, the shipped header of its corner and libngspice, with its cv.
     - tests/test_provenance.py (a changed input fails, for any recorded name).
   * - G7
     - The list of inputs is kept by hand, and nothing held it to the imports.
     - medium
     - A test walks the imports of the modules that make the numbers and fails on one that
       is not an input, and another holds the Makefile's lists to provenance.SOURCES.
     - tests/test_provenance.py ``test_sources_hold_the_import_closure_of_the_numbers``,
       tests/test_cells.py ``test_library_inputs_match_provenance``.
   * - G8
     - The committed configuration names every cell at both cvs, so a cell left out at one
       cv would make signoff fail on a missing file.
     - medium
     - None needed while every cell is written at both cvs. A cell left out at one cv needs
       a configuration of its own (R4).
     - Read, not tested.
   * - G9
     - Nothing showed that OpenSTA reports the pulse-width checks of the written library.
     - medium
     - A test reads every committed library of each cv into OpenSTA with a netlist of the
       three cells and a clock on every pulsed pin, and compares each reported width with
       the written one.
     - tests/test_samples.py ``test_opensta_reports_pulse_widths_of_the_committed_libraries``.
   * - G10
     - Pin capacitance is taken with Q in whatever state the ramps leave it, so RESET_B's fall
       never clears a stored 1. The reviewer's plain netlist drew 6% more charge with Q = 1.
     - low
     - Not repaired; listed as ``flop-slack:defect:pincap-stored-state``. signoff holds pin
       capacitance to a factor of 1.35, and its check passed.
     - Listed.
   * - G11
     - check-inputs might run before the netlists it hashes exist on a clean clone.
     - low
     - None needed: ``make check-inputs`` depends on ``make extract`` of every cell and of
       inv_1.
     - .ci/run on a clean clone.

Two hazards found while testing the benches are listed, not repaired. A kind that never passes
doubles its passing end up to 12 times, and each run grows with its margin, so such a point
takes hours to fail (``flop-slack:defect:long-failing-bracket``). OpenSTA 3.1 reads a pulse
width of 0 from a cell with no setup, hold, recovery or removal group, so the writer leaves a
pulse-width group out of such a cell and lists it (tests/test_library.py
``test_pulse_width_is_written_with_a_constraint_group_only``).


Review of main at commit 59cafc3
--------------------------------

A review of main at commit 59cafc3 read the reset and latch arcs as a library engineer would,
ran the clear arc and the pulse widths between grid points directly, and drew 30 random
mutants of the product code (seed 20261221) against the tests that import each module. Its
own deck and bisection agreed with 20 of 20 written recovery, removal, latch setup and latch
hold values within max(2 ps, 5%) at both cvs. Each repair below has a test that fails on the
code of 59cafc3, which was checked by running the new tests against that tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The clear arc has no ``when``, yet each point took the whole record of the clock level
       with the larger delay. At tt_1v80, 10 ps RESET_B slew and 95.81 fF, CLK low gave
       422.81 ps and 238.70 ps of transition and CLK high 422.48 ps and 255.43 ps, so the
       library wrote a transition 6.5% under the other level's, 1.31 times the slew bound.
     - medium
     - Each table takes its own worst level at every point (``characterise.worst_of``). The
       dfrtp_2 samples were made again.
     - tests/test_characterise.py ``test_each_table_takes_its_own_worst_state``,
       ``test_slowest_clear_point_takes_the_transition_of_the_other_state`` (the code of
       59cafc3 gives 238.70 ps there), ``test_delay_table_takes_the_other_state_where_states_cross``.
   * - H2
     - A part that failed never made its quarter-step check, and the merge judged only the
       checks that existed, so the cell was still written.
     - medium
     - A part that should carry a check and has none leaves the whole cell out, with the
       part's own failure as the reason.
     - tests/test_library.py ``test_step_check_that_never_ran_leaves_the_cell_out``,
       ``test_failed_part_without_its_step_check_leaves_the_cell_out``.
   * - H3
     - No recovery, removal, latch setup or pulse width was taken again at a quarter of the
       step.
     - medium
     - recovery_rise, removal_rise, dlxtp_1's setup_rise and every pulse part carry a
       bisected check at one point, held to a tenth of the bound as the hold check is.
       ``flop-slack:defect:step-check-new-kinds`` is gone.
     - tests/test_step_checks.py; the quarter-step table of results_tables.rst.
   * - H4
     - Near the removal and latch hold boundaries at tt_0v80, Q went metastable and was still
       7 to 18% of the swing from its rail when the run ended, so the verdict moved with the
       run length. Removal at the middle point came out 37.87 ns judged 100 ns after the later
       crossing, 38.59 ns at a normal run's end and 38.69 ns with 500 ns more, against
       38.08 ns written.
     - medium
     - A stays run passes only when Q is also at rest at the end. One that ends with Q still
       moving inside its band runs again with six settling times, and the point fails if Q
       still moves (doc/design.rst, Pass rules).
     - tests/test_stays.py ``test_drift_inside_the_band_is_run_again_with_a_longer_wait``,
       ``test_drift_after_the_longer_wait_fails_the_point``;
       scripts/stays_settling.py (doc/results.rst, Stays runs).
   * - H5
     - Ten mutants lived: ``flop_transition`` judging Q's fall twice, D moving two settling
       times early in the clock-high pulse, an always-empty guessed bracket, ``delay_fall``
       read from the rise threshold, comments not skipped in ``_closing_brace``, a doubled
       bound in a left-out group's report, a gate with nothing checked counting two
       failures, exclusive edges of the pin-capacitance band and of the netlist tolerance,
       and a top-load step to exactly 0 F.
     - medium
     - One test each, run against a copy of the tree with the mutation applied, where it
       failed.
     - tests/test_gates.py ``test_flop_transition_takes_the_slower_edge``,
       ``test_limit_gate_counts``; tests/test_flop.py
       ``test_gate_pulse_moves_d_while_the_latch_is_closed``,
       ``test_guess_starts_the_search_at_it_and_reaches_width_below`` (renamed when the
       search replaced the bisection); tests/test_measure.py
       ``test_each_output_edge_is_timed_at_its_own_threshold``; tests/test_liberty.py
       ``test_brace_or_quote_in_a_comment_does_not_end_the_cell``; tests/test_library.py
       ``test_left_out_refinement_group_reports_its_error_and_bound``; tests/test_pincap.py
       ``test_ratio_on_the_band_edge_passes``; tests/test_provenance.py
       ``test_zero_valued_device_parameters_match``; tests/test_characterise.py
       ``test_top_load_step_to_zero_fails``.
   * - H6
     - The nand2_1 row said it was extracted, and three figures named no run.
     - low
     - The row says only the test session extracts it. The pulse-width figure in
       doc/design.rst, the test time in doc/results.rst and F2 above name their runs, and
       F2's cover is now ``make check-inputs``.
     - Read, not tested.

Review of the cost plan
-----------------------

The cost work changed the measurement method, so one reviewer who saw only the
specification and the changed plan (the search, node guesses, the shortened trial, shared
references, the cut windows, the warm start, the NLDM step and the cost records) looked for
faults in it. The reviewer read those two and the rest of the plan and ran nothing, so its
figures are worked by hand. The plan's own review of the warm start, S1 to S5, is listed
first with what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A warm start as a make prerequisite lets one failed part end a corner.
     - high
     - A seed is read when present and is never a prerequisite. A part uses it only when the
       same part passed above, its unseen-point record included, and runs cold otherwise,
       saying why in its record. ``make cells`` and ``make ci-sample`` clear ``WARM``.
     - tests/test_seed.py ``test_part_that_failed_above_is_refused``,
       ``test_cold_without_a_record_above``, ``test_cold_without_an_unseen_record_above``,
       ``test_garbled_record_fails``, ``test_characterise_runs_cold_by_default``.
   * - S2
     - The sweep budget was half of what the measured costs give.
     - high
     - ``flop-slack budget`` estimates one corner's sweep from the measured part costs, and
       the row ``flop-slack:budget:sweep-cost`` holds its figure.
     - tests/test_budget.py ``test_estimate_by_hand``, ``test_either_side_of_the_goal``.
   * - S3
     - An eighth is below the floor that the search rules set.
     - medium
     - The floor is worked out in doc/design.rst (Warm start) and its figure is in
       doc/results.rst beside the target.
     - Read, not tested.
   * - S4
     - The off-grid kit cvs make a per-voltage verdict raise.
     - medium
     - Not built yet, because no per-voltage verdict exists. It stands with
       ``flop-slack:unbuilt:sweep``. The seeds already treat off-grid cvs as cold.
     - tests/test_seed.py ``test_no_cv_above``.
   * - S5
     - An inherited index scales the load axis and only grows.
     - medium
     - A warm part builds the same base grid as a cold one and takes only the values of the
       part above, read at its own points.
     - Read in ``characterise.flop_part``, which passes the same slews and loads whether it
       runs warm or cold; ``test_constraint_seed_off_the_grid_in_the_last_interval`` holds
       the reading.
   * - T1
     - With every cost target met exactly, one ss sweep of 5 cold and 15 warm cvs costs
       about 32.7 CPU-hours, about 4.1 hours on 8 cores, twice the goal. The plan's "6.2 to
       7.4 CPU-hours" for ten cells does not follow from its own rows (6.2 hours is three
       dfxtp_1, not five).
     - high
     - The budget row stays with the measured estimate and says that the targets alone do
       not reach the goal. The estimate counts model loads and unseen points, which sit in
       the part records' CPU seconds.
     - signoff/pending ``flop-slack:budget:sweep-cost``; doc/results.rst (Cost).
   * - T2
     - Seven runs per node cannot be reached under the refinement rules: the trials alone
       cost about 4.3 runs a node, and a warm seed shortens only the node searches.
     - high
     - The figure counts every simulated transient of a part over its final nodes, and
       doc/design.rst (Cost, Warm start) works out both floors.
     - Read, not tested; the measured figures are in doc/results.rst.
   * - T3
     - A guess above the storing edge could end a search on the wrong boundary, with the
       pass below the fail.
     - high
     - The setup schedule's low phase grows with the margin, so the data edge never
       precedes the storing edge. A guess is still clamped to the long margin, and a pass
       below a fail fails the point.
     - tests/test_references.py ``test_guess_above_the_long_margin_starts_there``;
       tests/test_search.py ``test_a_pass_below_a_fail_is_refused``.
   * - T4
     - Known runs matched only on point, rule and reference could hand a doubling or stays
       rerun its own earlier runs.
     - high
     - Known runs are passed by hand only from a trial to the node or miss at the same point
       of the same table, on the same bench. A doubled window is a new bench, a stays rerun
       happens inside one run's judgement, and every run is a cache entry keyed by all its
       parameters. The step checks search to a hundredth of the bound, ten steps inside
       their limit.
     - tests/test_windows.py (each doubled value comes from a new bench).
   * - T5
     - The doubling test at 1.80 V and 100 ps does not reach the setup wait cut, and nothing
       tried 0.80 V or slow slews.
     - high
     - The wait is doubled at a 1.5 ns clock slew, and the storing cycle, the wait and the
       clock-to-Q high phase are doubled again at 0.80 V at the top of the slew index with
       a heavy load.
     - tests/test_windows.py ``test_doubled_window_leaves_the_constraint_at_0v80``,
       ``test_doubled_wait_leaves_the_delays_at_0v80``.
   * - T6
     - A reference error moves the pushout boundary by 1.05 times the error over the slope
       of clock-to-Q against margin, which can be several times the error.
     - medium
     - The share test is taken in constraint units, with the slope of the nearest node
       searched so far, and no reference is shared before one is known. The long margin is
       unchanged, and where the two ends disagree each point keeps its own reference.
     - tests/test_references.py ``test_reference_share_just_inside_and_just_past_its_limit``,
       ``test_no_sharing_before_any_slope_is_known``.
   * - T7
     - The pushout distance is flat at -0.05 far on the passing side and grows without limit
       near metastability, which stalls a straight-line step.
     - medium
     - Distances outside -0.045 to 0.5 place nothing, and the search halves whenever two
       runs have not halved the bracket.
     - tests/test_references.py ``test_distance_outside_its_band_places_nothing``;
       tests/test_search.py ``test_a_wild_distance_falls_back_to_halving``.
   * - T8
     - A hold seed scaled by the FO4 ratio can miss by about 20 tolerances, because hold is a
       difference of delays.
     - medium
     - Each seeded guess is moved by the error of the last seeded node of the table, and
       every seed error is recorded. The same misses still refine again at each cv, as S5
       asks.
     - tests/test_references.py ``test_seeded_table_records_its_seed_error``.
   * - T9
     - A seed was used when the unseen-point record above was missing, and a seed from older
       code is used without notice.
     - medium
     - A missing unseen-point record runs the part cold. An older seed is only a guess, and
       its cost, not its value, is what it can change. That is named here, not built.
     - tests/test_seed.py ``test_cold_without_an_unseen_record_above``.
   * - T10
     - Cost records could be flattered by cache hits, leave out model loads and unseen
       points, and be compared across different machine loads.
     - medium
     - Every cost figure comes from builds started with an empty cache, the part's CPU
       seconds span the whole part with its model load, unseen records carry their own
       cost, and the old and new code ran side by side on the same cores.
     - doc/results.rst (Cost) names the runs.

Two more faults were found by the first cold run of the new method, on commit 795b55b, and
were repaired before the samples were made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T11
     - At tt_0v80, 1.07 ns clock slew and 161 ns data slew, dfxtp_1's and dfrtp_2's
       hold_fall started below the boundary. Every failing run's distance placed the next
       run short of it, the search crept up in ever smaller steps and failed after 42 runs,
       and both cells were left out of that library for want of their step check.
     - high
     - A run placed short of the reach that misses sends the next to the reach, and a miss
       at the reach doubles it. Inside the bracket the Illinois rule halves the distance of
       an end kept twice running.
     - tests/test_search.py ``test_distances_that_fall_short_cannot_creep``,
       ``test_a_short_miss_goes_to_the_reach_before_doubling``,
       ``test_a_curved_distance_closes_within_a_few_runs``.
   * - T12
     - At tt_0v80 dlxtp_1's hold_rise met a run still moving inside its band after six
       settling times, which failed the point, so both latch constraint groups and the GATE
       pulse width were left out. The old bisection had not probed that margin.
     - high
     - Such a run has not shown that Q keeps its value, so it fails, which moves the boundary
       to the safe side. The part's record lists it.
     - tests/test_stays.py ``test_drift_after_the_longer_wait_fails_the_run``.

Review of the scan, enable and combinational cells
--------------------------------------------------

Adding sdfxtp_1, edfxtp_1, the five combinational cells and the mapping check changed the
plan (side states, the storing prelude of edfxtp_1, the keep rule of DE, the combinational
bench, the acceptance of a completed gmin stepping and the mapping check), so one reviewer
who saw only the specification, the architecture, the issue and those sections of
doc/design.rst looked for faults in it. The reviewer ran ngspice and Yosys on the extracted
netlists at tt and 25 °C in a folder of its own, and its figures come from those runs. It
found every Q level of the side-state table, every pushout reference and both ends of the
DE keep rule as the plan gives them, the combinational side states equal to what a tool
taking the slowest state allowed by ``when`` would run, and for a21oi_1 B1 the same state
slowest at all 49 points of a 7×7 grid.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A library with no dfrtp_2 and no plain flop (only inv_1 and nand2_1, or with only
       sdfxtp_1 or dlxtp_1) cannot map counter_srst: Yosys stops with "D flip-flops are not
       supported". With only edfxtp_1 it maps onto four edfxtp_1 and simulates clean.
     - medium
     - ``mapping.pick_case`` takes counter_arst where dfrtp_2 is written, counter_srst where
       dfxtp_1 or edfxtp_1 is, and otherwise fails the check with that reason. Every written
       library of the sample holds dfxtp_1 or dfrtp_2, and so does the CI subset.
     - tests/test_mapping.py ``test_case_follows_the_reset_flop``.
   * - U2
     - The path gate would compare a table built on a21oi_1 B1's slowest state (A1 = 1,
       A2 = 0, 212.6 ps at the middle point) with a path whose side inputs are tied
       A1 = A2 = 0 (156.2 ps), so STA is 56 ps slow on that stage, about the whole path
       tolerance of a 500 ps path.
     - medium
     - Not built yet, because the path set does not exist. The row
       ``flop-slack:unbuilt:paths`` now says that the generator must tie each logic cell's
       side inputs to the arc's slowest state at the path's slew and load, which the table
       stands for there.
     - The path gate, when built.
   * - U3
     - Under ngspice's default solver a floating input gives no message, so a deck with an
       input left open would pass.
     - medium
     - The session's header already sets ``.options noinit klu``, under which the same deck
       reports a singular matrix and failed stepping on stderr, which fails the run. The
       gmin exception accepts exactly the two lines of a completed dynamic gmin stepping,
       and nothing else.
     - tests/test_session.py ``test_completed_gmin_stepping_is_accepted`` and
       ``test_other_stepping_and_stderr_lines_fail``.
   * - U4
     - The DC point is not a stored value: with CLK high the DC Q disagreed with next_state
       in 4 of 8 input states, and with CLK low Q sat at 1.14 V in one state. An SCE hold
       bench that stored with SCE at its start level would store the wrong value.
     - low
     - None needed. Every flop bench stores its old value with an edge before it measures:
       with the constrained pin at its start level for setup and at its final level for
       hold, the side pins at the state's levels and any prelude. The value Q must take is
       worked out from the cell's next state, and a reference run that does not switch Q
       fails the point.
     - tests/test_states.py ``test_negative_sense_captures_the_other_level``,
       ``test_enable_stimulus_stores_then_moves``, ``test_storing_edge_must_set_q``.
   * - U5
     - A near tie switches a table to running every state: mux2_2 A0's cell_fall picks
       A1 = 1 at the middle point and A1 = 0 at the corner, 0.23 ps apart in 1368 ps.
     - low
     - No state is picked. Every table of two or more side states runs all of them at every
       point and takes its own largest value (doc/design.rst, Side states), at the cost given
       in doc/results.rst.
     - tests/test_states.py ``test_constraint_table_takes_the_worst_state_at_every_node``,
       tests/test_characterise.py ``test_delay_table_takes_the_other_state_where_states_cross``.
   * - U6
     - The plan's ten-cell budget does not follow from its own basis, and sdfxtp_1 has 132
       node searches against dfxtp_1's 36, so "twice dfxtp_1" is low. No CI cost was given
       for the new parts.
     - low
     - The measured cost of every cell is in doc/results.rst, ``flop-slack budget`` now takes
       all ten cells from their records, and the CI subset was chosen from those figures.
     - doc/results.rst, Cost.

Two faults showed in the first run of these cells rather than in the review. edfxtp_1's D and
DE hold_fall at tt_0v80 still passed at the search floor of minus half the long margin, at
161 ns of data slew, so the cell was left out there; a hold that passes at that floor is now
searched on down to the long margin (doc/design.rst, Search), and D's hold there is −132.2 ns
(tests/test_states.py ``test_hold_below_the_floor_is_searched_to_the_long_margin``). The
quarter-step check of DE setup_fall at tt_0v80, a table over both DE states, searched both
states narrowly around the worse state's node and could not bracket the milder one, 18.7 ns
below it; the check now searches the state that gave the node
(``test_step_check_of_every_state_takes_the_state_of_the_node``).

Review of the side-state rule
-----------------------------

Running every side state at every point changed the plan (doc/design.rst, Side states), so one
reviewer who saw only the specification and those sections of doc/design.rst looked for
faults in it. It read flop_slack/states.py, constraint.py and characterise.py, and ran
ngspice on one core on the committed netlists of a21oi_1 and sdfxtp_1 at tt, 1.80 V and
25 °C. Its figures come from those runs. It found the largest value the right sense for
setup, hold, recovery, removal, both keep tables of DE and negative delays. The first row is
the fault that led to the change, found by ``make committed-states``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V0
     - Tables built on one side state missed the other away from the two pick points:
       sdfxtp_1 SCE setup at tt_1v80 needed 707.1 ps where the samples of 1ad78b0 wrote
       648.3 ps.
     - high
     - Every state at every point.
     - ``make check-states``.
   * - V1
     - A hold check reads the same slowest-state table. a21oi_1 B1 into 20 fF gives Y
       rising in 290.9 ps with A1 = A2 = 0 and 408.6 ps with A1 = 1, A2 = 0, so a short
       path with A1 = A2 = 0 is timed 118 ps late and its hold slack is too generous.
     - high
     - Not in this change. The when-less groups keep the slowest state, which signoff asks
       for. Groups with ``when`` per state, tied by ``set_case_analysis``, or a second
       library of the least values for ``read_liberty -min``, belong to the path work.
     - Not built yet: ``flop-slack:unbuilt:path-gate``.
   * - V2
     - On a fresh build ``check-states`` reruns the build's own runs at the build's own
       nodes, so it cannot fail there. Cell centres and refined nodes are not run.
     - medium
     - It is kept as the guard of written libraries against code that builds a table on
       fewer states, which it caught on the samples of 1ad78b0. Constraint unseen points
       already run every state in the unseen-point gate. Pulse widths take the largest
       over their side levels at every slew by construction.
     - tests/test_states_check.py.
   * - V3
     - The largest of two crossing states has a kink, and interpolation sits above it by up
       to half the smaller gap. The two-sided unseen-point gate counts that as error.
     - medium
     - Not changed. In the cold run of 9d1dda3 every one of the 353 unseen and refinement
       points was within its bound, the largest share 0.66 on sdfxtp_1 and 0.69 on edfxtp_1,
       and no group was left out for it. edfxtp_1's DE setup_rising is listed with
       refinement midpoints at 1.71 times the 2% limit.
     - ``make check-unseen``.
   * - V4
     - Every state at every point costs more, sdfxtp_1's four clock-to-Q states among them,
       which lie within 0.1 ps of each other.
     - medium
     - Measured, not pruned. In the cold run of 9d1dda3 sdfxtp_1 simulated 8123
       transients at tt_1v80 against 5127 before, and a cold cv of the ten cells took 4.09
       CPU-hours (doc/results.rst, Cost). Dropping a tied state from the midpoints is not
       built.
     - ``flop-slack:budget:sweep-cost``.
