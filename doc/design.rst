Design
======

flop-slack re-characterises sky130_fd_sc_hd flip-flops at a falling supply. We extract each
cell from the kit's layout with Magic, simulate the extracted netlist in ngspice through
libngspice, and write one Liberty library per corner-voltage. A corner-voltage (cv) is a
process corner at one supply, named ``<corner>_<volts>``, so ``tt_0v80`` is the tt corner at
0.80 V. Its library is ``build/lib/tt_0v80.lib`` and its Liberty name is
``flop_slack__tt_025C_0v80``, in the kit's naming style. Every table and pin capacitance in
that file comes from our own runs. The kit's shipped Liberty is read only for its
conventions and cell groups, and signoff compares against it where the kit ships the corner.

The sample that ``make sample`` builds today is sky130_fd_sc_hd__dfxtp_1 at tt_1v80 and
tt_0v80. sky130_fd_sc_hd__inv_1 is extracted as well, because it is the FO4 reference and
drives the pins in the second capacitance measure. The other cells of ``config/cells.toml``
and the other corners are listed as not built yet in signoff/pending.

Each process corner takes its model section, temperature and Liberty conventions from
``config/corners.toml``. sf and fs have no shipped library, so they borrow the typical header.

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - temperature
     - shipped header
   * - tt, sf, fs
     - tt, sf, fs
     - 25 °C
     - sky130_fd_sc_hd__tt_025C_1v80
   * - ss
     - ss
     - −40 °C
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - ff
     - ff
     - −40 °C
     - sky130_fd_sc_hd__ff_n40C_1v95

Data flow
---------

Every step is a make target run as one process with one ngspice thread, and steps share
nothing but the simulation cache in ``build/cache``. In the table, ``CV`` is a cv,
``CELL`` a full cell name and ``PART`` one of nldm, setup_rise, setup_fall, hold_rise,
hold_fall and pins. Paths are under ``build/``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 10

   * - make target
     - reads
     - writes
     - tool
   * - ``extract/CELL.spice`` (``make extract``)
     - kit layout, kit SPICE netlist, kit magicrc
     - checked RC netlist, Magic's work files in ``extract/work/CELL``
     - Magic
   * - ``char/CV/fo4.json``
     - ``extract/sky130_fd_sc_hd__inv_1.spice``, thresholds of the shipped header
     - FO4 delay and the rise and fall slews of the FO4 stage
     - ngspice
   * - ``char/CV/CELL.load.json``
     - ``extract/CELL.spice``, ``char/CV/fo4.json``, the fo4.json of the same corner at
       1.80 V, shipped header
     - Q's top load (max_capacitance) and max_transition, with the search's runs
     - ngspice
   * - ``char/CV/CELL.PART.json``
     - the same, and ``char/CV/CELL.load.json``
     - one part's tables or pin capacitances, failed arcs, run counts, step checks
     - ngspice
   * - ``char/CV/CELL.json`` (merge)
     - the load record and the six part records
     - one record of arcs, limits, pins, failures, pass-fail values and step checks
     - Python
   * - ``char/CV/CELL.PART.unseen.json``, for the four constraint parts
     - the part record
     - direct runs at unseen points and the table the check ended on
     - ngspice
   * - ``char/CV/CELL.unseen.json`` (merge-unseen)
     - the four unseen records
     - one unseen record per cell
     - Python
   * - ``lib/CV.lib`` (liberty)
     - merged and unseen records, shipped header and cell
     - the library, and ``lib/CV.left_out.json`` with every arc or cell left out
     - Python
   * - ``check-unseen``
     - ``lib/CV.lib``, ``char/CV/CELL.unseen.json``, the constraint part records
     - a table of every unseen point on stdout, exit 1 on a miss
     - Python
   * - ``check-limits``
     - ``lib/CV.lib``, ``extract/CELL.spice``, ``char/CV/fo4.json``
     - a row per output pin, with the transition of a direct run at the written
       max_capacitance, exit 1 on a miss
     - ngspice
   * - ``check-pending``
     - ``lib/CV.left_out.json``, signoff/pending
     - unlisted and stale miss rows on stdout, exit 1 on either
     - Python
   * - ``check-pincap``
     - ``char/tt_1v80/sky130_fd_sc_hd__dfxtp_1.json``, the inv_1 and dfxtp_1 netlists
     - rise and fall capacitance by both measures on stdout, exit 1 on a miss
     - ngspice
   * - ``signoff run signoff/sample.toml`` (run by .ci/run)
     - ``lib/tt_1v80.lib``, ``extract/CELL.spice``
     - ``signoff/sample/report.json`` and each tool's log
     - signoff
   * - ``signoff run signoff/sample_committed.toml`` (run by .ci/run)
     - ``samples/flop_slack__tt_025C_0v80.lib``, ``extract/CELL.spice``
     - ``signoff/sample_committed/report.json`` and each tool's log
     - signoff

``make sample`` builds both libraries and then runs the four checks. The fo4 and
characterisation targets depend on every file of flop_slack and config, and every later
target depends on them, so a change of code remakes all that follows. The extraction depends
only on its own script, template and kit paths. Every recipe that simulates is prefixed with
``$(RUN)``, so a cluster run sets ``RUN="srun -n1 -c1"``. For example, the nldm target of
tt_0v80 needs ``tt_0v80/fo4.json`` and ``tt_1v80/fo4.json``, because its slew index scales
with their ratio, and its load index ends at ``tt_0v80/CELL.load.json``. Records and
libraries are written to a temporary name and renamed, and make deletes a target whose recipe
failed.

Extraction
----------

``flop_slack/extract.py`` fills ``flop_slack/templates/extract.tcl`` and runs
``magic -dnull -noconsole`` with the kit's magicrc on a private copy of the cell's .mag, with a
time-out of 300 s. The script runs two passes over the same layout. The C-only pass writes
``ext2spice lvs`` with ``cthresh 0``. The resistance pass runs ``ext2sim``,
``extresist tolerance 10``, ``extresist all`` and ``ext2spice extresist on``. A non-zero exit,
a log line that starts with "error", a time-out or a missing output file fails the cell.

The written netlist keeps the devices and resistors of the resistance pass and rebuilds every
capacitor from the C-only pass. We do this because extresist moves coupling capacitance to
the substrate on its subnodes while ext2spice still writes the original coupling of every net
that keeps its name, so the resistance pass counts part of the capacitance twice (finding R12
of doc/design_review.rst). A capacitor from a signal to a rail is split over the signal's
subnodes in proportion to the capacitance extresist gave each subnode. Coupling between two
signals, or between two rails, is placed between the anchors of the two nets. The anchor is
the subnode that keeps the net's name, or else the one with the most capacitance.

Each transistor's access resistance is counted once, and it comes from the layout. Magic
extracts the licon-to-diffusion contacts (185 Ω a cut on n+ diffusion and 585 Ω on p+ in the
kit's tech file, divided by the cut count) and the diffusion sheet between each contact and
its gate as resistors. The device models carry the same path a second time unless the
netlist says otherwise. In libs.tech/combined (models_fet.spice), nfet_01v8 and pfet_01v8_hvt
default to ``nrd = nrs = 0.14/w`` with ``rsh = swx_nrds``, and the model text defines nrd and
nrs as the distance from the middle of the contact to the gate, for the netlist to supply. On
the Q devices of dfxtp_1 that default is about 125 Ω per terminal on the NMOS and 259 Ω on the
PMOS. sky130_fd_pr__special_nfet_01v8, which every NMOS narrower than 0.42 µm uses (four of
them on the clocked transfer paths of dfxtp_1), defaults to ``nrd = nrs = 0`` and carries
none. The extraction therefore writes ``nrd=0 nrs=0`` on every transistor, which switches the
models' share off and leaves each device the resistance of its own contacts and diffusion.
Zeroing Magic's share instead would leave the narrow special devices with no access
resistance at all (finding R12b of doc/design_review.rst).

The extraction prints each net's total resistance beside its total capacitance. At one point
the resistance from the Q devices' drains to the Q pin is compared with a hand calculation from
the layout, in tests/test_access_resistance.py.

The netlist is checked before it is written, and any mismatch stops the flow for that cell.

#. The subcircuit name and port list equal the kit's SPICE netlist, and every port is
   connected.
#. After parallel devices are merged, every device equals the kit's in model, nets and L, and
   in total W within a relative 1e-6.
#. Every device carries ``nrd=0`` and ``nrs=0``. No other parameter than w, l, ad, as, pd, ps,
   nrd and nrs is allowed, and nrd or nrs at any value but zero fails.
#. There is at least one resistor and one capacitor, no negative capacitor, and every
   resistor is positive and joins two subnodes of one net.
#. Each net's total capacitance equals the C-only pass within 2%.

ngspice session
---------------

``flop_slack/spice/session.py`` loads libngspice through ctypes, once per process. A session
holds one circuit built from one deck template in ``flop_slack/decks/``, one model section and
one temperature. A deck template is a plain ngspice deck whose first line is the title and
whose varying values are all top-level ``.param`` cards. It carries no ``.lib``, ``.temp``,
``.include``, ``.control`` or ``.end`` card, because the session writes those itself. The
circuit is the title, ``.lib`` of the kit's combined models with the section, ``.temp``,
``.options noinit klu``, ``.options seed=1``, one ``.include`` per extracted netlist, the
deck body and ``.end``. The combined models hold ``agauss`` terms, multiplied by zero in the
sections we use, and the fixed seed makes every draw the same at every ``reset``, which
``set rndseed`` alone does not.
Each deck ``.save``\ s only the nodes it measures. The dfxtp_1 testbench, for example, drives
CLK and D from 12-point PWL sources whose times and levels are parameters, loads Q with
``cload`` and saves v(clk), v(d), v(q), i(vclk) and i(vd).

A run sends ``alterparam`` for each given parameter, puts back the deck value of any parameter
that an earlier run altered and this one leaves out, then runs ``reset`` and
``tran STEP STOP 0 STEP``, so the step is both the print step and the maximum step. The
vectors are copied out and ``destroy all`` follows. The supply is the parameter ``vdd``, so
one loaded circuit serves every voltage of a corner. The temperature is fixed in the deck text
and never altered, because ngspice drops ``option temp`` at every ``reset`` without a message
(finding R6). A session whose circuit differs from the loaded one resets the whole library
and loads again, because a second ``source`` in one process loads more slowly each time. The
engine is started with ``set ngbehavior=hsa``, ``set ng_nomodcheck``, ``set num_threads=1``
and ``set norefvalue``, and it refuses to start if a ``.spiceinit`` exists in the working or
home directory, since that file would change results behind the cache key.

A run fails, with the deck, its parameters and the ngspice lines, on any of these:

* any line on stderr, warnings included, because ngspice reports floating nodes and gmin or
  source stepping there
* any other line holding "error", "abort", "too small", "cannot" or "undefined"
* ngspice unloading the circuit, a transient that does not start at 0 or reach its stop time,
  a missing vector, vectors of unequal length, or a NaN or infinite sample
* a parameter that is not a finite number, refused before ngspice sees it
* an included netlist whose contents changed since the session was opened

Nothing is defaulted. Results are cached in ``build/cache/XX/KEY.npz``, where KEY is the
SHA-256 of the cache format, the whole circuit text (model path and section, ``.temp``,
options, include paths), the SHA-256 of every included netlist, the parameter values, the
analysis with its step and stop, the requested vectors, the section, the temperature, the
options, the seed, the ngspice version, the SHA-256 of libngspice.so and the start-up settings. Python
code is not in the key, so a change of measurement code re-measures from the cache without
simulating again.

Measurement
-----------

Thresholds come from the shipped header of the corner: the input and output thresholds, the
lower and upper slew thresholds and ``slew_derate_from_library``. Every input edge is a
straight ramp whose full length is the table slew divided by the derate and by the span
between the slew thresholds, so its 20 to 80% time is the index value, which is also what
signoff drives. A ramp is placed so that it crosses the input threshold at the intended
time.

``flop_slack/measure.py`` finds threshold crossings by linear interpolation between samples.
For an edge in a window it returns an outcome: one crossing with its time and slew, no
crossing, or several. Several crossings are reported, never averaged. The caller decides what
each outcome means, and only simulation failures raise. A node has settled when it lies
within 10% of the swing of its target value.

Flop testbench
--------------

The clock starts low and its first rising ramp starts 4 FO4 into the run. That first edge
stores the old value, and the second rising edge is the one measured. All offsets and
clock-to-Q are taken from the second edge's input-threshold crossing, which
``constraint_reference()`` in ``flop_slack/flop.py`` names in one place. After every measured
edge Q gets a settling time of 6 FO4, plus 0.25 FO4 for each femtofarad on Q, plus the clock
ramp. The margin that is not being measured is held at the long margin of 20 FO4.

A clock-to-Q point uses the table's clock slew and load. D rises the long margin before the
second edge and falls the long margin after it, with a slew of 2 FO4. Q rises at the second
edge and falls at the third. Each Q edge must have exactly one crossing and settle within the
settling time. A point that has not settled runs once more with twice the settling time, and
fails if it still has not.

In a constraint run D starts at the opposite of the value to be stored, so the first edge
stores the old value. For hold, D takes the new value the long margin plus one ramp before
the second edge, and the moved edge takes it back.

.. list-table::
   :header-rows: 1

   * - part
     - moved D edge
     - placed
     - Q must store
   * - setup_rise
     - rising
     - margin before the second edge
     - 1
   * - setup_fall
     - falling
     - margin before the second edge
     - 0
   * - hold_rise
     - rising
     - margin after the second edge
     - 0
   * - hold_fall (write-1 hold)
     - falling
     - margin after the second edge
     - 1

The clock's low phase, and for hold the end of the run, stretch with the margin, so every data
edge lies in the low phase before the measured edge or after it. Q is loaded by the third
point of the load index.

A constraint run passes when Q has exactly one crossing after the second edge, has settled to
the value it must store at the end of the run, and shows a clock-to-Q of at most 1.05 times
the reference. The reference is the same run with the long margin, and it must pass itself or
the point fails. This is the pushout criterion of "A timing characteristic model of flip-flops
operating over a wide voltage range", section 3.1. Beside it, at the middle point of each
constraint table, a second bisection applies the pass-fail rule, which asks only that Q has
settled to the value it must store at the end. The pass-fail margin is kept in the record and
never written to Liberty.

Bisection
---------

``flop_slack/bisect.py`` first simulates both ends of the bracket. If the ends give reversed
results the point fails. If both pass or both fail, the wrong end is moved away from the
other, doubling the bracket width, up to 12 times. The bracket is then halved until it is no
wider than the tolerance, within 30 halvings, and the passing end is the result. The
tolerance is a tenth of the bound, where the bound at a point is the larger of 2 ps and 5% of
the reference clock-to-Q there. A point that cannot be bracketed or does not converge fails
with its history, and its arc is left out of the library. A tolerance, bracket end, width or
guess that is not a finite number, a tolerance or width that is not positive, and a reference
clock-to-Q that is not a positive finite number are refused before any run, so a garbled
number never gets the 2 ps floor.

Without a seed the bracket runs from the long margin to minus half of it. A seeded bracket
spans the seed plus and minus the larger of 0.5 FO4 and three bounds, with its failing end no
lower than minus half the long margin. The seed is the neighbouring point of the same row (or
the row before) while a table is first filled, the coarse table's interpolated value for
refined and unseen points, and the pushout value for the pass-fail bisection.

Grids
-----

FO4 is the delay of an inv_1 stage driving four inv_1 inputs, in a chain so that the measured
stage sees an FO4 slew. ``fo4.sp`` is run from a guess of 50 ps, with the step and window
sized from the guess, and run again from the result until the result lies within 25% of the
guess, at most 12 times. A run that finds no edge grows the guess eightfold. FO4 is the mean
of the rise and fall delays.

NLDM tables are 7×7, clock slew by Q load. The slew index runs geometrically from 10 ps to
1.5 ns at 1.80 V and is scaled at every other voltage by FO4(V)/FO4(1.80 V) of the same
corner, as "Clock tree design in sub-VT circuits: analysis on standard- and full-custom
gates" does in section 3.4. The load index runs geometrically from 0.5 fF to the cell's own
top load at that cv, the load at which Q's slower edge reaches the top of the slew index at
the middle clock slew. The load part finds it by secant steps from 0.5 fF and 10 fF, each a
direct clock-to-Q run, until the transition is within 0.2 ps or 0.5% of the target, in at
most 8 runs. Every other part of the cell depends on it, and a failed search fails them all.
Constraint tables are 3×3, CLK slew by D slew, on the first, middle and last points of the
slew index.

A table gains index points where a point between grid points, simulated directly, misses
bilinear interpolation by more than 2% or 1 ps, whichever is larger. Both table kinds use one
routine, ``refine`` in flop_slack/characterise.py. The middle of every interval of each axis
is tried on every grid line of the other axis, where bilinear interpolation is the mean of
the two neighbouring nodes. A miss adds that middle to its own axis only, the new nodes are
filled, and the grid is tried again. A middle whose interval and line did not change is not
run again. After the last round the grid is tried once more, so a point added in the last
round is checked too. Each table gets at most two rounds.

In an NLDM table a trial is one clock-to-Q run, compared for all four tables with 2% of the
direct value. In a constraint table a trial is a bracket test: the reference run at that
point gives the limit, 2% of its clock-to-Q or 1 ps, and the point passes when a run at the
interpolated value plus the limit passes and one at the value minus the limit fails, three
transients in all. A miss is bisected as a node would be, seeded at the interpolated value,
to a tenth of the bound, and that value becomes the node when its middle joins the grid, so
no point is bisected twice.

The misses left after the last round were never nodes, so they are points the fit never saw.
One whose error, against the table as written, exceeds the accuracy bound (2 ps or 5% of
clock-to-Q for a constraint, 2 ps or 5% of the value for a delay or slew), or whose error
could not be measured, leaves its arc out of the library, listed with its error. One within
the bound leaves the table written and stands in signoff/pending as unmet
(``flop-slack:miss:CV/CELL/PIN/TIMING_TYPE/refinement``). The record keeps every round and
every miss, so a written table can be larger than 7×7 or 3×3.

Time step
---------

The maximum step is a sixteenth of the smallest of FO4, the rise slew and the fall slew of
the FO4 stage at that cv. FO4 alone is not enough near threshold, because the hvt pull-up
sets FO4 while the nfet pull-downs stay several times faster, and FO4/16 left a fall
transition with only a few steps at tt 0.80 V.

Lightly loaded output edges are several times faster than the FO4 stage. A clock-to-Q point
whose faster output transition spans fewer than 10 steps is therefore run again at a tenth
of that transition.

Each cell is checked at a quarter of the step. The nldm part re-runs two clock-to-Q points,
the middle slew and middle load and the sharpest slew at the lightest load, at a quarter of
the step each was taken with. Each of the four values must agree within 0.2 ps or 0.5%,
whichever is larger. The hold_fall part bisects the write-1 hold at the middle slews
once, then again at the step and at a quarter of it, to a hundredth of the bound inside a
bracket of a tenth of the bound either side of the first value. The two must agree within
that tenth, and a value outside the bracket is a miss. A miss leaves the whole cell out of
the library.

Unseen-point gate
-----------------

Each constraint table is run directly at three points the fit never saw: the geometric middle
of the first interval in both axes, the same in the last interval, and the middle of the last
CLK slew interval on the middle D slew of the grid. Each direct run must agree with bilinear
interpolation of the table within the bound at that point. If any point misses, the geometric
middle of every interval holding a miss is added, the whole table is simulated again, and the
three points of the new grid are run once more. An arc that still misses is left out of the
library and listed with its worst error.

``make check-unseen`` then reads each written library with liberty-parser, interpolates every
written setup_rising and hold_rising table at the recorded unseen points and at the
refinement midpoints that still missed after the last round, works the bound out again and
prints a row per point. It fails on any miss, on a missing unseen or characterisation record,
on a refinement miss without a measured value, and when no table was checked at all.

Output limits
-------------

signoff does not simulate max_capacitance, so ``make check-limits`` does. It reads each
written library's units and every output pin's max_capacitance and max_transition (or
default_max_transition), and with ``char/CV/fo4.json`` for the bench runs clock-to-Q once at
the middle clock slew with that load. Q's slower transition must equal max_transition within
the arc bound, the larger of 2 ps and 5%. A limit written in fF into a pF library, doubled, or
taken from another cv's slew index fails. A limit taken at another clock slew cannot be
caught, because Q's transition at the top load moves by less than 0.003% over the slew index
(a probe of the review below). When the written load equals the search's last load to the
digit, the simulation cache may answer the run, and the check then tests what was written,
not the search.

Pin capacitance
---------------

The pins part drives CLK and D in turn with a rising ramp at the middle slew, waits 20 FO4,
and drives the falling ramp, while the other pin is held at 0 and then at 1. The charge that
the source delivers over each half, divided by the supply, gives the rise and fall
capacitance, and the larger of the two side states is kept.

``make check-pincap`` takes a second measure at tt_1v80 for D and CLK of dfxtp_1 with
``pincap_dfxtp_1.sp``. One inv_1 drives the pin, and a second inv_1 on the same input drives a
capacitor. The capacitor is bisected between 0.1 fF and 20 fF, to 0.005 fF, until its edge
arrives with the pin's, with the side input at the level that gave the larger charge and a
step of FO4/32. The equal-delay load counts only the charge drawn before the pin crosses 50%,
while the charge measure also counts the Miller charge of the gate behind the pin, so the
ratio of the two must lie between 0.6 and 1.2 for rise and for fall. A charge measure off by
a factor of 2 gives about 0.4 or 1.6. The band was set from the first measurement, whose
ratios are in doc/results.rst.

Liberty writer
--------------

``flop_slack/liberty/writer.py`` writes one library per cv. The shipped header of the corner,
read by ``flop_slack/liberty/shipped.py``, gives the units, the eight threshold attributes,
``slew_derate_from_library``, the delay model, ``in_place_swap_mode`` and the names in
``voltage_map``. The header's ``default_*`` attributes are the kit's numbers and are not
copied. The writer stops unless the header uses 1 ns and
1 pF. The shipped cell gives the area, footprint, ff group, pg_pins, test_cell, each pin's
direction, clock flag, function and related power pins, and each timing group's related_pin,
timing_type, timing_sense, when and sdf_cond.

Ours are the library name, nom_process (1), nom_temperature, nom_voltage and an
operating_conditions group named by the suffix (``tt_025C_0v80``). ``voltage_map`` keeps the
header's names, with ground at 0 V and every other rail at our supply. Every table, the table
templates (named by kind and size, such as ``delay_7x7``), every rise and fall capacitance,
and Q's max_transition and max_capacitance are ours as well. max_transition and
default_max_transition are the top of our slew index, and Q's max_capacitance is the top load
of the load part, so that Q never drives a slew that the library was not characterised for.
A limit that was not measured is not written. No number of the
shipped cell's pins or of the header's defaults reaches the library. ``capacitance``
is the larger of rise and fall, so that tools which read only that attribute never see less
load than either edge. Each arc must match exactly one shipped arc and carry the same set of
tables. The file is written to a temporary name, synced and renamed, so a failed target
leaves no partial library.

A timing group is written only with all its tables, so an arc whose rise or fall table failed
is left out whole while the rest of the cell is written. So is a constraint arc whose
unseen-point check missed. Constraint results and unseen-point checks are keyed by pin,
timing type and table, so that one pin's check never approves another pin's arc. A constraint arc that passed is written with the tables its check ended on. A
time-step miss leaves the whole cell out. Every omission is printed and kept with its reason,
and with its worst error where the unseen-point check missed.

Sign-off
--------

``signoff/sample.toml`` is kind ``models`` with kit ``sky130hd``. It names the corner
tt_1v80 with its library, the cell dfxtp_1, and ``netlist = "build/extract/{cell}.spice"``, so signoff simulates exactly our netlist with the
same combined models. For kind models, signoff reads each library in OpenSTA and Yosys,
checks that voltage, temperature, pins, area and senses fit, simulates each delay and slew
table again on and between grid points, confirms at one grid point that the cell works at
each setup and hold and is disturbed short of it, and compares pin capacitance. It also holds
the median error of delays and slews against the kit's tables to the specification's 10% for
extracted netlists. The kit ships tt at 1.80 V only, so that comparison covers tt_1v80 and
runs in CI on every landing. A corner that misses it is left out of the configuration (its
``lib`` dropped) and stands in signoff/pending as ``sample:liberty:CV/present`` with its
measured error.

``signoff/sample_committed.toml`` names tt_0v80 with the committed library in samples/,
from the last full ``make sample`` (samples/README.md names its run). ``-D
low=build/lib/tt_0v80.lib`` points it at a fresh build instead.

We write no check that repeats these. What signoff leaves to us, and we check, is the
extraction against the kit, the quarter-step checks, the exact constraint bound at unseen
points, the written max_capacitance, and the second measure of pin capacitance. CI
(``.ci/run``) stops if any tool of the flow is missing, then runs the tests,
``make sample SAMPLE_CVS=tt_1v80`` and ``signoff run`` on every ``signoff/sample*.toml``,
and fails if any of them fails. Both cvs of the sample took 59 of CI's 60 minutes on 2 cores once
constraint tables got their second round of refinement, so CI rebuilds tt_1v80 only,
and tt_0v80 is judged from its committed library. Our own gates run on tt_0v80 only in a full
``make sample``, and nothing yet fails CI when the committed library's inputs change (design
review R17 and R18, listed as ``flop-slack:defect:committed-sample``). Only a last line of
``SIGNOFF PASS`` means the models are signed off.

Pending list
------------

signoff/pending holds one open item a line, a key and then its reason. signoff reads the rows
keyed by a configuration's name (``sample:CHECK`` or ``sample:CHECK:ITEM``), and a row under
which nothing fails must be removed. Our own rows start with ``flop-slack:``:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``flop-slack:unbuilt:NAME``
     - a part of the specification that is not built yet, for example ``flop-slack:unbuilt:sdc``
   * - ``flop-slack:miss:CV/CELL/PIN/TIMING_TYPE``, ``flop-slack:miss:CV/CELL``
     - an arc or a whole cell left out of a written library, with its measured error. A
       failed top-load search fails every part of the cell, so the whole cell is left out
   * - ``flop-slack:miss:CV/CELL/PIN/TIMING_TYPE/refinement``
     - a written table whose interval midpoints still miss the refinement limit when its
       rounds ran out, with the count and the worst miss
   * - ``flop-slack:budget:NAME``
     - a figure of the plan not met yet, such as the CI time on 2 cores
   * - ``flop-slack:test:NAME``
     - a test case that fails and stays in as an expected failure, with its measured miss
   * - ``flop-slack:defect:NAME``
     - a known fault of what is built, not repaired yet

An accuracy check never stands on this list. ``.ci/run`` prints the list and fails if any
key's check part is ``reference``, ``arcs`` or ``gate``. ``make check-pending`` compares the
miss rows with ``build/lib/CV.left_out.json`` and fails on a part that is left out or unmet
but not listed, and on a miss row whose part no longer is.

The plan adds these parts later, and each stands in signoff/pending until it is built:

* the other flops (dfrtp_2, sdfxtp_1, edfxtp_1, the latch dlxtp_1) and the path cells
  (clkbuf_4, mux2_2, a21oi_1, and inv_1 and nand2_1 in the library), with min_pulse_width
  arcs on CLK
* the supply sweep over every voltage of all five corners, with the lowest capture voltage
* the path set, its SPEF and SDC writers, OpenSTA timing, the transistor-level path runner and
  the gate between their slacks, with a failed verdict for a missing arc
* Yosys mapping of a small design with each written library
* the correlation report, FO4 normalisation, corner spread and the capture clock slew sweep
* the analytic write-1 hold model
* the three planted faults
