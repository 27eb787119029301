Design
======

flop-slack re-characterises sky130_fd_sc_hd flip-flops at a falling supply. We extract each
cell from the kit's layout with Magic, simulate the extracted netlist in ngspice through
libngspice, write one Liberty library per cell and corner-voltage, and merge those into one
library per corner-voltage. A corner-voltage (cv) is a process corner at one supply, named
``<corner>_<volts>``, so ``tt_0v80`` is the tt corner at 0.80 V. Its library is
``build/lib/tt_0v80.lib`` and its Liberty name is ``flop_slack__tt_025C_0v80``, in the kit's
naming style. Every table and pin capacitance in that file comes from our own runs. The kit's
shipped Liberty is read only for its conventions and cell groups, and signoff compares
against it where the kit ships the corner.

The sample holds the ten cells of ``config/cells.toml`` at tt_1v80 and tt_0v80: the flops
sky130_fd_sc_hd__dfxtp_1, __dfrtp_2 (asynchronous clear), __sdfxtp_1 (scan) and __edfxtp_1
(enable), the latch __dlxtp_1, and the combinational cells __clkbuf_4, __mux2_2 and __a21oi_1
that the paths use, with __inv_1 and __nand2_1, which every library holds so that Yosys can
map logic onto it. inv_1 is also the FO4 reference and drives the pins in the second
capacitance measure. ``make cells`` builds all of them. ``make sample`` builds the cells of
``SAMPLE_CELLS`` at the cvs of ``SAMPLE_CVS``, which default to the same ten cells and two
cvs, and CI narrows both (see Sign-off). The other corners and voltages are listed as not
built yet in signoff/pending.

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
nothing but the simulation cache in ``build/cache``. A cell is characterised in parts, each
one make target and one record. ``flop_slack/cells.py`` lists the parts of every cell, and
the Makefile holds the same lists as ``PARTS_<cell>``, with the parts whose tables get the
unseen-point check as ``UNSEEN_<cell>`` (tests/test_cells.py holds the two equal). Every
cell also has a load part, on which all the others stand.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - cell
     - parts
     - unseen-point check on
   * - dfxtp_1
     - nldm, setup_rise, setup_fall, hold_rise, hold_fall, pulse_clk, pins
     - the four constraint parts and pulse_clk
   * - dfrtp_2
     - nldm, clear, setup_rise, setup_fall, hold_rise, hold_fall, recovery_rise,
       removal_rise, pulse_clk, pulse_reset, pins
     - the six constraint parts, pulse_clk and pulse_reset
   * - dlxtp_1
     - nldm, data, setup_rise, setup_fall, hold_rise, hold_fall, pulse_gate, pins
     - the four constraint parts and pulse_gate

nldm is clock-to-Q (GATE-to-Q on the latch), data is D-to-Q through the open latch and
clear is RESET_B-to-Q. Each constraint part makes one table of one timing group, and its
suffix names the edge of the constrained pin. A pulse part makes the min_pulse_width group
of one pin, and pins makes the pin capacitances.

In the table below, ``CV`` is a cv, ``CELL`` a full cell name and ``PART`` one of that cell's
parts. Paths are under ``build/``.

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
     - the load record and the records of ``PARTS_<cell>``
     - one record of arcs, limits, pins, failures, pass-fail values and step checks
     - Python
   * - ``char/CV/CELL.PART.unseen.json``, for the parts of ``UNSEEN_<cell>``
     - the part record
     - direct runs at unseen points and the table the check ended on
     - ngspice
   * - ``char/CV/CELL.unseen.json`` (merge-unseen)
     - the unseen records of ``UNSEEN_<cell>``
     - one unseen record per cell
     - Python
   * - ``lib/CV/CELL.json`` (liberty)
     - merged and unseen records, shipped header and cell, the inputs the library records
     - the cell's library ``lib/CV/CELL.lib`` and its outcome ``lib/CV/CELL.json``, which
       says whether the cell was written and lists every arc left out or unmet
     - Python
   * - ``lib/CV.lib`` (merge-liberty, run at every make)
     - ``lib/CV/CELL.lib`` and ``lib/CV/CELL.json`` of every cell of ``SAMPLE_CELLS``
     - the library of the cv, and ``lib/CV.left_out.json`` with every cell left out whole or
       in part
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
     - ``char/tt_1v80/CELL.json`` of every sample cell, the inv_1 and cell netlists
     - rise and fall capacitance by both measures for each pin of ``PINCAP_PINS_<cell>`` on
       stdout, exit 1 on a miss
     - ngspice
   * - ``check-inputs`` (run by .ci/run)
     - the committed libraries under ``samples/tt_*/`` and ``samples/subset/*/``, the files
       whose digests they record, ``extract/*.spice``
     - a row per difference on stdout, exit 1 on any
     - Python
   * - ``subset-libraries``
     - ``char/tt_1v80/CELL.json`` and ``char/tt_1v80/CELL.unseen.json`` of the CI cells
     - ``char/tt_1v80/CELL.subset.json``, ``char/tt_1v80/CELL.subset.unseen.json`` and
       ``lib/subset/tt_1v80/CELL.lib``, to be committed under ``samples/subset/tt_1v80/``
     - Python
   * - ``signoff run signoff/sample.toml`` (run by .ci/run)
     - ``ci/lib/tt_1v80.lib``, ``ci/lib/tt_1v80/CELL.lib``, ``samples/subset/tt_1v80/CELL.lib``,
       ``ci/extract/CELL.spice``
     - ``signoff/sample/report.json`` and each tool's log
     - signoff
   * - ``signoff run signoff/sample_committed.toml`` (run by .ci/run)
     - ``samples/tt_1v80/CELL.lib``, ``samples/tt_0v80/CELL.lib``, ``extract/CELL.spice``
     - ``signoff/sample_committed/report.json`` and each tool's log
     - signoff

``make sample`` builds the library of every cv of ``SAMPLE_CVS`` and then runs check-unseen,
check-limits and check-pending, and check-pincap as well when ``PINCAP_CV`` (tt_1v80) is one
of those cvs. The fo4 and load targets depend on the Makefile's ``SOURCES``, which names only
the files that decide the numbers: the cell and part lists, the benches, stimuli and decks,
the ngspice session, measurement, the search, refinement and its warm-start seeds, the
unseen-point check, the kit and shipped-Liberty readers and the two configuration files.
Every later part depends on its cell's load record, so a change to any of those files remakes
all that follows. The library step depends on ``LIBRARY_SOURCES`` as well, which names its own
files (flop_slack/library.py, the Liberty writer and flop_slack/provenance.py). The command
line, the gates, the merge and the result tables are in neither list, so editing them remakes
nothing. The extraction depends only on its own script, template and kit paths. Every recipe
that simulates is prefixed with ``$(RUN)``, so a cluster run sets ``RUN="srun -n1 -c1"``.
For example, the load target of tt_0v80 needs ``tt_0v80/fo4.json`` and ``tt_1v80/fo4.json``,
because the slew index scales with their ratio, and every other part of the cell needs the
load record, because its top load ends the load index. Records and libraries are written to a
temporary name and renamed, and make deletes a target whose recipe failed. The part and
unseen-point targets are static pattern rules over each cell's part lists, because with a
plain pattern make 4.4 takes a missing ``CELL.PART.unseen.json`` for a part named
``PART.unseen``.

A voltage sweep names its further cvs in ``SWEEP_CVS``. They get the same targets as the
sample cvs but are not part of ``make sample``, so
``make build/char/tt_0v70/sky130_fd_sc_hd__dfxtp_1.json SWEEP_CVS=tt_0v70`` builds one cell's
records at 0.70 V. With ``WARM=1`` each part is characterised with ``--warm`` and seeds its
constraint and pulse-width searches from the same part 0.1 V above, when that part passed
there (``flop_slack/seed.py``). The record above is read if it is present and is never a
prerequisite, so a part whose seed is missing runs cold and says so in its record.
``make cells`` and ``make ci-sample`` clear ``WARM``, and the committed samples and CI are
therefore always characterised cold.

The liberty step deletes the cell's library and outcome before it writes them, so a cell
that misses after it once passed leaves no library behind. merge-liberty
(``flop_slack/merge.py``) then takes the cells whose outcomes say they were written, and joins
their files under one header, with the union of their templates and the largest
default_max_transition. It fails when a cell has no outcome, when a written cell has no file,
when a cell left out still has one, when two headers or two templates of one name differ, and
when no cell was written at all. It runs at every make, because the cell list on its command
line changes between ``make ci-sample`` and ``make cells`` while no file it reads need change.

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
  source stepping there. The one exception is a dynamic gmin stepping that completes: the
  operating point of sdfxtp_1 with SCE = 1 and CLK = 0 needs it, and that point is only the
  start of a run whose storing edge or settling wait overwrites it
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

The bench is split by arc kind. ``flop_slack/bench.py`` holds what every kind shares (pins,
clock trains, runs, Q edges, pin charge), and ``delay.py``, ``constraint.py``, ``pulse.py``
and ``latch.py`` each add one kind's schedules and searches. ``FlopBench`` and ``LatchBench``
in ``flop_slack/flop.py`` are made of them.

The clock starts low and its first rising ramp starts 4 FO4 into the run. That first edge
only stores the old value, so it is a fast edge (2 FO4 slew) and Q gets its settling time
after it. The second rising edge is the one measured, with the table's clock slew, as is the
falling edge before it. All offsets and clock-to-Q are taken from the second edge's
input-threshold crossing, which ``constraint_reference()`` in ``flop_slack/bench.py`` names
in one place. After every measured edge Q gets a settling time of 6 FO4, plus 0.25 FO4 for
each femtofarad on Q, plus the clock ramp. The margin that is not being measured is held at
the long margin of 20 FO4.

A clock-to-Q point uses the table's clock slew and load. D rises the long margin before the
second edge and falls the long margin before the third, with a slew of 2 FO4, so both D edges
lie in low phases of the clock. The clock stays high for the settling time after the second
edge, so D falls once the clock is low again. Q rises at the second edge and falls at the third. Each Q edge
must have exactly one crossing and settle within the settling time. A point that has not
settled runs once more with twice the settling time, and fails if it still has not. The
latch runs the same schedule with GATE as its clock, and there a D edge in the low phase
reaches Q at the opening edge, just as a flop captures it.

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
point of the load index. A setup or recovery run under the pushout rule ends 1.05 times the
reference plus the settling time after the measured edge, where that is shorter than the
settling time plus the clock ramp, because a Q that crosses later fails anyway.

A constraint run passes when Q has exactly one crossing after the second edge, has settled to
the value it must store at the end of the run, and shows a clock-to-Q of at most 1.05 times
the reference. The reference is the same run with the long margin, and it must pass itself or
the point fails. This is the pushout criterion of "A timing characteristic model of flip-flops
operating over a wide voltage range", section 3.1. Beside it, at the middle point of each
constraint table, a second search applies the pass-fail rule, which asks only that Q has
settled to the value it must store at the end. The pass-fail margin is kept in the record and
never written to Liberty. For removal and latch hold, whose own rule already asks only that Q
keeps its value, the two searches apply the same test.

Clear flop testbench
--------------------

dfrtp_2 runs on the flop bench with a third source on RESET_B. Its clock-to-Q, its D setup
and hold and its CLK pulse widths run with RESET_B held high, exactly as on dfxtp_1.
Recovery and removal move RESET_B instead of D and hold D at 1, so that the measured clock
edge has a 1 to store once the clear is released.

.. list-table::
   :header-rows: 1

   * - part
     - moved RESET_B edge
     - placed
     - rule
   * - recovery_rise
     - rising, from a RESET_B held low since the start
     - margin before the second edge
     - pushout, Q must store 1
   * - removal_rise
     - rising, after RESET_B fell the long margin plus one ramp before the second edge
     - margin after the second edge
     - stays, Q must keep 0

Recovery is a setup of RESET_B against CLK and uses the pushout rule as above, with the
recovery run at the long margin as its reference. Removal is a hold of RESET_B. It passes when
Q stays within 10% of the swing of 0 from the clock edge to the end of the run
(``measure.stays``), so a release too close to the edge lets the clock store the 1. A
passing run never switches Q, so the bound of a removal point is scaled by the clock-to-Q of
the recovery reference run at the same slews, which must itself switch Q or the point fails.

The clear arc is a table of RESET_B slew by Q load with cell_fall and fall_transition, on the
NLDM grid and refined in the same way. In each run the clock first stores D = 1 with an edge
of 2 FO4 slew and then stays high or returns low. RESET_B falls the long margin later, and the
delay runs from its input-threshold crossing to Q's. The arc has no ``when``, so each of its
two tables must cover both clock levels, and the level with the slower delay need not give
the slower transition. At tt_1v80, 10 ps RESET_B slew and 95.81 fF on Q, the review of main
at commit 59cafc3 ran 422.81 ps and 238.70 ps of transition with CLK low and 422.48 ps and
255.43 ps with CLK high. Every point of the table therefore runs both levels, and each table
takes its own larger value there (``characterise.worst_of``), as every table of two or more
side states does (Side states, below).

Latch testbench
---------------

dlxtp_1 runs on ``LatchBench``, the flop bench with GATE as the deck's clock pin. The latch is
open while GATE is high. GATE-to-Q (the nldm part) uses the flop schedule above. D-to-Q (the
data part) holds GATE high. D crosses its threshold rising 4 FO4 plus one ramp into the run
and falling the larger of the settling time and the long margin later, and each delay is
taken from the D edge. It is a table of D slew by Q load on the NLDM grid, written as the
combinational arc from D.

Setup and hold are taken against the closing edge of GATE (setup_falling and
hold_falling), as 3×3 tables of GATE slew by D slew. GATE opens 4 FO4 into the run and stays
open long enough for Q to settle at the old value before D moves, at either sign of margin.
D then moves from the old to the new value, and the margin runs from its input-threshold
crossing to that of the closing edge.

.. list-table::
   :header-rows: 1

   * - part
     - moved D edge
     - placed
     - Q must
   * - setup_rise
     - rising
     - margin before GATE falls
     - end at 1
   * - setup_fall
     - falling
     - margin before GATE falls
     - end at 0
   * - hold_rise
     - rising
     - margin after GATE falls
     - keep 0
   * - hold_fall
     - falling
     - margin after GATE falls
     - keep 1

Setup passes when Q reaches the new value with a D-to-Q, counted from the D edge, of at most
1.05 times the D-to-Q at the long margin, and has kept it at the end of the run, after the
latch closed. Hold passes when Q stays within 10% of the swing of the stored value from the
start of the D ramp (or from the closing edge, if that comes first) to the end of the run.
The bound of both scales with the D-to-Q of the setup run at the long margin.

Scan and enable flops
---------------------

sdfxtp_1 and edfxtp_1 run on the flop bench with further sources on SCD and SCE, or on DE.
Each constrained pin is measured only in side states where it is selected, so that its edge
changes what the clock stores.

.. list-table::
   :header-rows: 1

   * - pin
     - side states
     - Q after the measured edge
   * - sdfxtp_1 D
     - SCE = 0, SCD = 0 or 1
     - follows D
   * - sdfxtp_1 SCD
     - SCE = 1, D = 0 or 1
     - follows SCD
   * - sdfxtp_1 SCE
     - D = 0 and SCD = 1, or D = 1 and SCD = 0
     - follows SCE in the first state, inverts it in the second
   * - edfxtp_1 D
     - DE = 1
     - follows D
   * - edfxtp_1 DE
     - D = 1 with 0 stored, or D = 0 with 1 stored
     - D where DE is 1 at the edge, the stored value where it is 0

The bench works out what Q holds from the cell's next-state function (``Cell.next_state``,
held equal to the shipped ff group's ``next_state`` by ``tests/test_states.py``), so a state in
which SCE's rise makes Q fall is measured with a falling Q. The DE states need a stored value
that differs from D. The storing edge is therefore taken with DE = 1 and D at the old value
(the state's prelude), and once Q has settled and while the clock is still high, D moves to
the new value and DE to the level the schedule starts from. The clock's first high phase is
lengthened by that ramp and 2 FO4.

DE has two pass rules. Where DE rises before the edge or falls after it (DE setup_rise and
hold_fall) Q must switch, and the 5% pushout rule applies. Where DE falls before the edge or
rises after it (DE setup_fall and hold_rise) the correct result is that Q keeps its stored
value, and the run passes when Q stays within 10% of the swing of that value from the clock
edge to the end of the run, decided only once Q has settled at either rail, as for removal.
The bound of a keep point scales with the clock-to-Q of the switching run of the same edge
at the long margin: DE falling the long margin after the clock for setup_fall, DE rising the
long margin before it for hold_rise.

A constraint table over two or more side states takes the largest value over all of them at
every node, refinement midpoint and unseen point (``constraint.WorstOf``, Side states below):
a bracket check passes when every state passes at the table plus the limit and one fails at
the table less the limit.

Clock-to-Q of sdfxtp_1 has four states that move Q: D moving with SCE = 0 and SCD at either
level, and SCD moving with SCE = 1 and D at either level. Each table takes its own slowest
state at every point, as the clear arc's do. edfxtp_1's clock-to-Q moves D with DE = 1. The pulse widths of both cells take
the functional path only (SCE = 0 and SCD = 0, or DE = 1), and so does the top load.

Combinational cells
-------------------

clkbuf_4, mux2_2, a21oi_1, inv_1 and nand2_1 run on ``LogicBench`` (flop_slack/logic.py), one
part an arc. The moved input rises and then falls, each edge after the output has settled,
and the other inputs are held in a side state. The arcs and their unateness are the shipped
cell's timing groups, so mux2_2 has two arcs from S, one positive and one negative unate.
The side states of an arc are every level of the other inputs under which the input moves
the output with the arc's sense, found from the cell's function (``function.sensitising_states``).

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - side states
   * - mux2_2
     - A0, A1
     - S selects the pin, the other data pin 0 or 1
   * - mux2_2
     - S positive, S negative
     - A0 = 0 and A1 = 1, A0 = 1 and A1 = 0
   * - a21oi_1
     - A1, A2
     - the other A pin 1, B1 = 0
   * - a21oi_1
     - B1
     - A1 and A2 not both 1 (three states)
   * - nand2_1
     - A, B
     - the other pin 1

The timing groups carry no ``when``, so each of the four tables of an arc takes its own
slowest state at every point of its grid, as the clear arc's do. A hold (min-delay) check on
these tables is therefore optimistic where a cell's side inputs hold a faster state, and a
hold path through a21oi_1 B1 with A1 = A2 = 0 between two dfxtp_1 fails the specification's
10% slack bound on them at tt_0v80. That verdict was reported with issue 26. We have not
run the path, because our path runner is not built, and the design review's V1 measured the
delay gap behind it at 1.80 V. Delays run from the input's threshold crossing to the
output's, and with a slow input and a light load the output can cross first, so a delay can be
negative. The output's limits are those of a flop's Q: the load at which the slowest edge
over every arc and side state reaches the top of the slew index at the middle input slew.

A scan flop with SCE = 1 and CLK = 0 at time zero needs ngspice's dynamic gmin stepping to
find its operating point, which the session accepts only when the stepping completes (see
ngspice session).

Side states
-----------

A timing group without a ``when`` stands for the worst side state at every point, so every
table of a part with two or more side states runs all of them at every point it measures:
grid nodes, refinement midpoints and, for constraints, the unseen points. Each table takes its
own largest value there. States cross inside a table, away from any one or two points that
could pick a state: the slower one can change with a fast clock and a slow data edge (sdfxtp_1's
SCE setup at tt_1v80), or with a slow input into a light load (a21oi_1's B1 at tt_0v80).

``make check-states`` (flop_slack/states.py) holds the written libraries to this. For every
group of two or more side states in a per-cell library it runs each state with our own bench
at every node of the grid the table was built on: the 3×3 grid of a constraint table and the
7×7 grid of a delay table, before refinement. A constraint misses where a state fails at the
written value plus its bound, and a delay or transition where a state's direct value lies
above the written one by more than its own bound (2 ps or 5%). A miss is searched for the value
that state needs. Every group with a miss must stand in signoff/pending as
``flop-slack:states:CV/CELL/PIN/TIMING_TYPE``, and a listed group that no longer misses fails
the check. ``make committed-states`` runs it on the committed samples, simulated on the
netlists they were made from.

Minimum pulse width
-------------------

A min_pulse_width group is a pair of 1-D tables in related_pin_transition, on the seven slews
of the NLDM index. The least width bends with slew once pulses are clipped. On the
constraints' three slews, the second pass of the full run of commit 5311787 (doc/results.rst),
with the clipped-pulse bench, missed the unseen-point check by up to 2.6 times its bound
(dfxtp_1's CLK high pulse at tt_1v80 at a 428.6 ps slew, 53.6 ps against 20.4 ps). rise_constraint is the least high pulse
and fall_constraint the least low pulse. The pulse's two edges are straight ramps of the table
slew, and its width runs between their input-threshold crossings. Q is loaded as for a
constraint.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 34 20

   * - pin
     - cells
     - table
     - run
     - side levels
   * - CLK
     - dfxtp_1, dfrtp_2
     - rise_constraint
     - the clock stores the old value and falls, D moves to the new one, and the high pulse
       must store it at its rising edge
     - D moving to 0 and to 1
   * - CLK
     - dfxtp_1, dfrtp_2
     - fall_constraint
     - the clock stores the old value and stays high while D moves, and the rising edge that
       ends the low pulse must store the new one
     - D moving to 0 and to 1
   * - RESET_B
     - dfrtp_2
     - fall_constraint
     - the clock stores D = 1, and the low pulse must clear Q
     - CLK at 0 and at 1
   * - GATE
     - dlxtp_1
     - rise_constraint
     - D moves while GATE is low, and the high pulse must pass it to Q
     - D moving to 0 and to 1

A pulse passes when Q switches with a delay, counted from the edge that should switch it, of
at most 1.05 times that of a long pulse (the long margin plus the full pulse below), and has
settled at the new value at the end of the run. The long pulse must pass itself or the point
fails. The width is taken between the input-threshold crossings of the pulse's two edges,
which keep the table's slope. A full pulse reaches the rail, which at 50% thresholds takes a
width of at least one ramp time. A narrower pulse is a clipped triangle, whose edges turn
back before the rail, and its peak is kept in the record. The width is searched between the
long pulse and the narrowest pulse whose peak lies 1% of the swing past both thresholds, to a
tenth of the bound, and a cell that still works at that narrowest pulse fails the point. The
table takes the largest width over the side levels at each slew.

At slow slews the least width lies well below the ramp time. The first form of this bench
wrote the full pulse there instead, which is the floor the kit's own tables show. The review
of these cells (doc/design_review.rst, G1 and G2) found a cell that still worked 30% short of
such a value, and an unseen-point check that could not fail between two such points, because
the floor is linear in slew.

Pulse tables get no refinement rounds. Their unseen-point check runs at the geometric middles
of the first and the last interval, takes the largest width over the side levels there, and
holds linear interpolation of the table to the same bound as a constraint, 2 ps or 5% of the
long pulse's delay. On a miss, the geometric middle of every interval holding a miss joins
the index, the new points are run, and the check is made once more on the new table
(``unseen.check_pulse_arc``).

Pass rules
----------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - arc kind
     - a run passes when
     - bound scaled by
   * - flop setup and hold
     - Q has one crossing after the clock edge, has settled at the stored value at the end
       of the run, and its clock-to-Q is at most 1.05 times the reference
     - clock-to-Q of the same run at the long margin
   * - recovery
     - as flop setup, with D held at 1
     - clock-to-Q of the recovery run at the long margin
   * - removal
     - Q stays within 10% of the swing of 0 from the clock edge to the end of the run
     - clock-to-Q of the recovery run at the long margin
   * - latch setup
     - Q reaches the new value with a D-to-Q at most 1.05 times the reference and keeps it
       after GATE falls
     - D-to-Q of the setup run at the long margin
   * - latch hold
     - Q stays within 10% of the swing of the stored value from the D ramp, or from the
       closing edge if that comes first, to the end of the run
     - D-to-Q of the setup run at the long margin
   * - pulse width
     - Q switches with a delay at most 1.05 times the reference and settles at the new value
     - delay of the long pulse

Where the sections below speak of the reference clock-to-Q, these kinds take the scale in
the last column.

A stays run (removal and latch hold) is decided only when Q has come to rest by the end of
the run or has left its band. Q that leaves the band of its stored value fails the run at
once, because a longer run repeats the same waveform up to the old end. Q that stays in the
band passes only if it is also at rest, which means it moves by at most 1% of the swing over
the last quarter of the settling time. A run that ends with Q still moving inside its band
is run again with six settling times after the last input edge, the normal one and five
more. If Q is still moving then, it has not been shown to keep its value, so the run fails.
That moves the boundary to the safe side, and the part's record lists every such run
(``undecided``). The first cold run of commit 795b55b met one at tt_0v80, dlxtp_1's
hold_rise at a 161 ns GATE slew, a 50 ns D slew and a 20 ns margin, where failing the point
left both latch constraint groups and the GATE pulse width out of the library.

Six settling times come from the metastable runs near the boundary at tt_0v80. There Q can
sit 7 to 18% of the swing from its rail and still drift when a normal run ends, so the
verdict moved with the run length. The review of main at commit 59cafc3 took removal at the
middle point with the normal wait and with 500 ns more, about five more settling times, and
the value moved by 0.10 ns, about half of a bisection step (0.19 ns there). Our own runs of
the same point with six and with twelve settling times are in doc/results.rst (Stays runs).

Search
------

A constraint or a pulse width is found on the offset by ``search`` in
``flop_slack/bisect.py``. Like a bisection it ends with a passing run and a failing run at
most one tolerance apart, both simulated, and the passing end is the value. The tolerance is
a tenth of the bound, where the bound at a point is the larger of 2 ps and 5% of the
reference clock-to-Q there. What differs is where the runs go. Under the pushout rule each
run also gives a distance, Q's delay less 1.05 times the reference, as a share of the
reference, which is negative on the passing side. The next run goes where the straight line
through the nearest passing and failing distances crosses zero, a quarter tolerance towards
the side that would close the bracket, so a good estimate closes it in one run. With a
distance on one side only, the slope of the neighbouring node's final bracket gives the
estimate. Without one the search halves, and it also halves when two runs have not halved
the bracket. Stays and pass-fail runs give no distance, so those searches halve.

The first run is at the guess. A side not yet found is looked for within four tolerances of
the guess, or eight times that where a distance places the run. A run placed short of the
reach by a distance that misses sends the next one to the reach, and a miss at the reach
doubles it, up to 12 times. Inside the bracket an end that is kept twice running has its
distance halved for the next estimate (the Illinois rule), so a curved distance cannot pull
every run to the same side. Without both rules the first cold run of commit 795b55b crept
towards dfxtp_1's and dfrtp_2's hold_fall at tt_0v80 (1.07 ns clock slew, 161 ns data slew)
in ever smaller steps from below and failed after 42 runs. It never goes below minus half the long margin (a constraint) or
the narrowest pulse the bench drives (a width). Without a guess the search starts at the long
margin and reaches down to that floor. A hold (or removal, or DE keep after the edge) that
still passes at the floor is searched once more from there down to the long margin itself,
the least offset at which the hold schedule's two data ramps do not overlap. edfxtp_1's D and
DE hold_fall at tt_0v80 need it at the same point of 161 ns data slew, where the first run
of this issue failed both at the floor. Runs already made at the point with the same rule and
reference are used and not run again. A point whose runs pass below a failing one, that
cannot be bracketed, or that does not converge within 42 runs fails with its history, and
its arc is left out of the library. A tolerance, width or guess that is not a finite number,
a tolerance or width that is not positive, and a reference clock-to-Q that is not a positive
finite number are refused before any run, so a garbled number never gets the 2 ps floor.

A constraint node's guess is, in this order, the runs of the refinement check made at that
point, which bracket it within the refinement limit, the coarser table's interpolated value
on a refill, the warm-start seed, and a straight line through the two nodes before it on its
grid line (the data-slew axis first). The pass-fail search starts at the pushout value, the
unseen points at the written table's value, and a pulse width from a line through the widths
at the two slews before it. The pin-capacitance check keeps the plain bisection of
``bisect``.

**References.** The pushout reference is the run at the long margin. In a constraint table,
at the bench step, the references at the least and the greatest slew of the other axis are
run first, for a flop the data slews at one clock slew and for the latch the GATE slews at
one D slew, because the latch's D-to-Q follows its D slew. If the two agree within a
hundredth of the bound, a tenth of the tolerance, the run at the least slew serves every
point between them. Otherwise each point runs its own. The record keeps every decision with
both values. A step check at a quarter of the step, and a point outside the span, always run
their own reference.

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
The clear and D-to-Q tables take the same grid, with the RESET_B or D slew in place of the
clock slew. Constraint tables are 3×3, the related pin's slew by the constrained pin's (CLK
by D, CLK by RESET_B, GATE by D), on the first, middle and last points of the slew index.

A table gains index points where a point between grid points, simulated directly, misses
bilinear interpolation by more than 2% or 1 ps, whichever is larger. Both table kinds use one
routine, ``refine`` in flop_slack/characterise.py. The middle of every interval of each axis
is tried on every grid line of the other axis, where bilinear interpolation is the mean of
the two neighbouring nodes. A miss adds that middle to its own axis only, the new nodes are
filled, and the grid is tried again. A middle whose interval and line did not change is not
run again. After the last round the grid is tried once more, so a point added in the last
round is checked too. Each table gets at most two rounds.

In an NLDM table a trial is one clock-to-Q run (a clear or D-to-Q run in those tables),
compared for every table of the group with 2% of the direct value. In a constraint table a
trial is a bracket test: the reference at that point gives the limit, 2% of its clock-to-Q
or 1 ps, and the point passes when a run at the interpolated value plus the limit passes and
one at the value minus the limit fails. A failing run above already decides a miss, so the
run below is then not made. A miss is searched as a node would be, from the trial's own
runs, to a tenth of the bound, and that value becomes the node when its middle joins the
grid, so no point is searched twice. A trial that passed leaves a bracket of twice the limit,
from which a node added there later starts.

The misses left after the last round were never nodes, so they are points the fit never saw.
One whose error, against the table as written, exceeds the accuracy bound (2 ps or 5% of
clock-to-Q for a constraint, 2 ps or 5% of the value for a delay or slew), or whose error
could not be measured, leaves its arc out of the library, listed with its error. One within
the bound leaves the table written and stands in signoff/pending as unmet
(``flop-slack:miss:CV/CELL/PIN/TIMING_TYPE/refinement``). The record keeps every round and
every miss, so a written table can be larger than 7×7 or 3×3.

Time step
---------

The maximum step of clock-to-Q, clear and D-to-Q runs is a sixteenth of the smallest of FO4,
the rise slew and the fall slew of the FO4 stage at that cv. FO4 alone is not enough near
threshold, because the hvt pull-up sets FO4 while the nfet pull-downs stay several times
faster, and FO4/16 left a fall transition with only a few steps at tt 0.80 V. Constraint and
pulse-width searches run at twice that step, an eighth, because they judge a crossing time
against the pushout limit and not a transition. At tt_1v80 that halved the time steps of a
setup table (774 against 1483 a transient in the probe runs of dfxtp_1 before commit
795b55b), and the quarter-step checks below hold the searched kinds to it. The clock-to-Q
tables stay at a sixteenth, because at an eighth more light loads need their finer rerun and
a probe table took as long.

Lightly loaded output edges are several times faster than the FO4 stage. A clock-to-Q point
whose faster output transition spans fewer than 10 steps is therefore run again at a tenth
of that transition. The next point at the same load starts at that finer step, and a load
goes back to the bench step once a run shows that the bench step would resolve it.

Each cell is checked at a quarter of the step. The nldm part, and the clear and data parts
where a cell has them, re-run two points of their table, the middle slew and middle load and
the sharpest slew at the lightest load, at a quarter of the step each was taken with. Each
value must agree within 0.2 ps or 0.5%, whichever is larger. A searched kind is checked at
one point. It starts from the table's own value there, the constraint table's node at the
middle slews or the pulse table's width at the middle slew, and searches again at the step
and at a quarter of it, to a hundredth of the bound within a tenth of the bound either side
of that value. The two must agree within that tenth, and a value outside that reach is a
miss.

.. list-table::
   :header-rows: 1

   * - part
     - cells
     - value checked
   * - hold_fall
     - every cell
     - D fall hold at the middle slews of both pins
   * - recovery_rise, removal_rise
     - dfrtp_2
     - RESET_B rise recovery and removal at the middle slews
   * - setup_rise
     - dlxtp_1
     - D rise latch setup at the middle slews
   * - every pulse part
     - every cell
     - the first table's least width at the middle slew, at the side level that sets the
       table there

A miss leaves the whole cell out of the library. So does a part that should carry a check
and has none, which happens when the part failed before its check was made
(``library.merge_cell``).

Windows
-------

Each run is as long as its measurement needs. The waits below were cut from longer ones, and
``tests/test_windows.py`` doubles each at one point per kind (tt, 1.80 V, 100 ps slews, or a
1.5 ns clock slew where the cut only acts on slow clocks, 3.4 fF on Q). The value, searched
to a thousandth of the bound, must move by less than a hundredth of the bound, which is a
tenth of the search tolerance. Delays and transitions must move by less than a hundredth of
their own bound. ``Bench.windows`` scales each wait for that test and is 1 otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - window
     - now
     - was
     - doubled at
   * - store
     - fast first edge (2 FO4), then the settling time
     - first edge at the table's clock slew, then the settling time and the clock ramp
     - setup_rise and hold_fall of dfxtp_1, recovery_rise and removal_rise of dfrtp_2, the
       nldm of dfxtp_1 and dlxtp_1
   * - wait
     - a setup or recovery run under the pushout rule ends 1.05 times the reference plus the
       settling time after the edge, where that is shorter
     - the settling time plus the clock ramp
     - setup_rise of dfxtp_1 and recovery_rise of dfrtp_2, at a 1.5 ns clock slew
   * - hold
     - the clock's high phase after the first measured clock-to-Q edge is the settling time
     - the larger of the settling time and the long margin
     - the nldm of dfxtp_1 and dlxtp_1
   * - move
     - D moves 2 FO4 after the clock has settled, in both CLK pulse runs
     - the long margin after it
     - both CLK pulses of dfxtp_1

The latch's open time was not cut. With the same cut as the flop's storing cycle, doubling it
moved dlxtp_1's setup_rise by 0.21 ps, over a hundredth of its 17.6 ps bound. Hold runs,
pass-fail runs and stays runs keep their full wait after the edge, because a late change of
Q there decides the verdict.

Warm start
----------

A cv runs cold, or warm from the cv 0.1 V above it on the same corner (``make WARM=1``,
``flop_slack/seed.py``). A warm part starts from the same base grid as a cold one, the slew
axes scaled by FO4 and the load axis rebuilt to its own limit at this cv. It takes the same
part's table at the cv above, read by OpenSTA's interpolation at the slews divided by r and
multiplied by r, the ratio of this cv's FO4 to that of the cv above, as the guess of each
node and of each pulse width. Refinement, pass-fail, the step checks and the unseen-point
gate run in full, so a poor seed costs runs and never accuracy. The record says where its
seeds came from, or that it ran cold and why, and keeps the seed error of every seeded node
in tolerances (median and largest).

A seed is used only when the part passed above: no failure in its record, every step check
passed, and its unseen-point record, where one exists, passed. Otherwise the part runs cold.
1.80 V and the off-grid kit voltages have no cv above on the grid and run cold. A seed file
that cannot be read as a record (bad JSON, a missing key, shapes that do not match, numbers
that are not finite, an FO4 that is not positive) fails the part, which never falls back to
a cold run silently.

A warm cv cannot cost less than a floor set by the search rules. Everything other than the
node searches takes no seed: NLDM and clear tables, references, refinement trials, misses,
pass-fail, step checks, unseen points and model loads. A search needs a passing and a
failing run however good its guess, so a seeded node costs at least two runs, and three
where the seed error exceeds a quarter tolerance, which the measured errors show for most
nodes. The floor of a warm cv is therefore its measured CPU less the node runs above two
per seeded node, at its measured seconds per transient, and doc/results.rst gives it beside
the target.

Cost
----

Every part and unseen-point record keeps its CPU seconds (one process, one thread, so wall
time is CPU time), the transients simulated and the cache hits, the time steps per
simulated transient, and the simulated transients by role: reference, node, check, miss,
passfail, step_check, delay, pulse and unseen. ``flop-slack results`` tables them per part,
and ``flop-slack budget`` estimates one corner's sweep of ten cells from them, every cell
from its own records, cold cvs at the mean cold cost and warm cvs at the warm share measured
on dfxtp_1, over 8 cores. A record of a part that took its transients from the cache holds
only the time it took to read them, so the estimate must read the records of cold runs. ss holds five cold cvs (1.80 V and four kit voltages) and
15 warm ones. The row ``flop-slack:budget:sweep-cost`` in signoff/pending holds that estimate
until it is within 2 hours.

A constraint table cannot reach an average of 7 simulated transients per grid node under the
refinement rules. Every interval middle of every grid line is a trial of two runs, which on
an n by n grid is 2(n - 1)/n trials a node, 1.6 on 5 by 5, and the trials of earlier rounds,
whose middles became nodes, add about half as many again. That is about 4.3 runs a node
before any node is searched, each node then needs at least two runs and usually three or
four, and each miss costs two or three more. doc/results.rst gives the measured figure.

Unseen-point gate
-----------------

Each constraint table is run directly at three points the fit never saw: the geometric middle
of the first interval in both axes, the same in the last interval, and the middle of the last
interval of the related pin's slew on the middle slew of the constrained pin. Each direct run
must agree with bilinear interpolation of the table within the bound at that point. If any
point misses, the geometric middle of every interval holding a miss is added, the whole table
is simulated again, and the three points of the new grid are run once more. Pulse-width tables
get their own two points (see Minimum pulse width). An arc that still misses is left out of
the library and listed with its worst error.

``make check-unseen`` then reads each written library with liberty-parser, interpolates every
written constraint table (setup and hold on either edge, recovery, removal, and
min_pulse_width, the last linearly) at the recorded unseen points and, for the two-index
tables, at the refinement midpoints that still missed after the last round, works the bound
out again and prints a row per point. It fails on any miss, on a missing unseen or
characterisation record, on a refinement miss without a measured value, and when no table was
checked at all.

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

The pins part drives every input of the cell in turn with a rising ramp at the middle slew,
waits 20 FO4, and drives the falling ramp, while the other inputs sit at every combination of
0 and 1, which is 2^(n-1) states for a cell of n inputs. The charge that the source delivers
over each half, divided by the supply, gives the rise and fall capacitance. The largest rise
and the largest fall over the states are written, and the record keeps every state.

``make check-pincap`` takes a second measure at tt_1v80 (``PINCAP_CV``) for the pins that
``PINCAP_PINS_<cell>`` names for each sample cell: D and CLK of dfxtp_1, RESET_B of dfrtp_2
and GATE of dlxtp_1. A sample cell with no pin named there stops make.
``flop_slack/pincap.py`` writes the deck itself, in the port order of the cell's extracted
subcircuit. One inv_1 drives the pin, a second inv_1 on the same input drives a capacitor, and
every other input sits on a DC source at the levels of the side state that drew the largest
rise charge in the pins record. That record must hold every combination of those levels
exactly once, or the check fails. The shared input ramps over 2 FO4, and the step is FO4/32.
For each edge the capacitor is bisected between 0.1 fF and 20 fF, to 0.005 fF, until its edge
arrives with the pin's. The equal-delay load counts only the charge drawn before the pin
crosses 50%, while the charge measure also counts the Miller charge of the gate behind the
pin, so the ratio of the two must lie between 0.6 and 1.2 for rise and for fall. A charge
measure off by a factor of 2 gives about 0.4 or 1.6. The band was set from the first
measurement, whose ratios are in doc/results.rst.

Liberty writer
--------------

``flop_slack/liberty/writer.py`` writes one library per cell and cv, and merge-liberty joins
them into the library of the cv (see Data flow). The shipped header of the corner, read by
``flop_slack/liberty/shipped.py``, gives the units, the eight threshold attributes,
``slew_derate_from_library``, the delay model, ``in_place_swap_mode`` and the names in
``voltage_map``. The header's ``default_*`` attributes are the kit's numbers and are not
copied. The writer stops unless the header uses 1 ns and 1 pF. The shipped cell gives the
area, footprint, ff group, pg_pins, test_cell, each pin's direction, clock flag, function and
related power pins, and each timing group's related_pin, timing_type, timing_sense, when and
sdf_cond.

Ours are the library name, nom_process (1), nom_temperature, nom_voltage and an
operating_conditions group named by the suffix (``tt_025C_0v80``). A per-cell library is named
``flop_slack__<suffix>__<short cell name>`` (``flop_slack__tt_025C_0v80__dfxtp_1``) and the
merged one ``flop_slack__<suffix>``. ``voltage_map`` keeps the header's names, with ground at
0 V and every other rail at our supply. Every table, the table templates (named by kind and
size, such as ``delay_7x7``), every rise and fall capacitance, and Q's max_transition and
max_capacitance are ours as well. max_transition and default_max_transition are the top of our
slew index, and Q's max_capacitance is the top load of the load part, so that Q never drives a
slew that the library was not characterised for. A limit that was not measured is not written.
No number of the shipped cell's pins or of the header's defaults reaches the library.
``capacitance`` is the larger of rise and fall, so that tools which read only that attribute
never see less load than either edge. Each arc must match exactly one shipped arc and carry
the same set of tables. The file is written to a temporary name, synced and renamed, so a
failed target leaves no partial library.

A min_pulse_width table has index_1 only, and its template (such as ``constraint_3``) has
variable_1 (related_pin_transition) and no variable_2. The opening comment of each per-cell
file records the SHA-256 of every input, one line each: the files of ``provenance.SOURCES``,
which are those of the Makefile's ``SOURCES`` and ``LIBRARY_SOURCES``, and the extracted
netlists of the cell and of inv_1, whose FO4 sets the slew index. A last line records the
grid settings (slew and load index, steps per FO4 and refinement limit). The merged file's
comment names its cells, whose own files hold these lines.

A timing group is written only with all its tables, so an arc whose rise or fall table failed
is left out whole while the rest of the cell is written. So is a constraint or pulse-width arc
whose unseen-point check missed. A latch's D-to-Q group is written only with its GATE-to-Q
group, because OpenSTA finds no latch enable without it, so a failed GATE-to-Q leaves both
out. Constraint results and unseen-point checks are keyed by pin, timing type and table, so
that one pin's check never approves another pin's arc. A constraint arc that passed is written
with the tables its check ended on. A time-step miss leaves the whole cell out. Every omission
is printed and kept with its reason, and with its worst error where the unseen-point check
missed.

Sign-off
--------

``signoff/sample.toml`` is kind ``models`` with kit ``sky130hd``. It names the corner
tt_1v80 with ``build/ci/lib/tt_1v80.lib``, the cells of the CI subset, and
``netlist = "build/ci/extract/{cell}.spice"``, so signoff simulates exactly our netlist with the
same combined models. For kind models, signoff reads each library in OpenSTA and Yosys,
checks that voltage, temperature, pins, area and senses fit, simulates each delay and slew
table again on and between grid points, confirms at one grid point that the cell works at
each setup and hold and is disturbed short of it, and compares pin capacitance. It also holds
the median error of delays and slews against the kit's tables to the specification's 10% for
extracted netlists. The kit ships tt at 1.80 V only, so that comparison covers tt_1v80 and
runs in CI on every landing. A corner that misses it is left out of the configuration (its
``lib`` dropped) and stands in signoff/pending as ``sample:liberty:CV/present`` with its
measured error.

This configuration judges the CI subset, which ``make ci-sample`` rebuilds at tt_1v80
(``CI_CV``) in its own build folder, ``build/ci``, so that its records and libraries never mix
with those of a full run, whose part lists differ. It holds the cells of ``CI_CELLS``, each with only the parts of
``CI_PARTS_<cell>`` and the unseen-point checks among them, so each rebuilt library holds only
those timing groups. A constraint group is written only with both of its tables, so the
subset takes whole groups: latch setup, latch hold and DE setup each need two parts, while
recovery and removal have one table each. The clear arc's tables and the arcs of inv_1 and
nand2_1 give the kit comparison at tt_1v80, and the two support cells let Yosys map the
counter onto the rebuilt library.

.. list-table::
   :header-rows: 1

   * - cell
     - parts rebuilt in CI
   * - dfrtp_2
     - clear, recovery_rise, removal_rise, pins
   * - dlxtp_1
     - setup_rise, setup_fall, hold_rise, hold_fall, pulse_gate, pins
   * - edfxtp_1
     - DE_setup_rise (pushout), DE_setup_fall (keep), pins
   * - inv_1
     - arc_A, pins
   * - nand2_1
     - arc_A, arc_B, pins

The subset was chosen by measured cost, so that ``.ci/run`` ends within 45 minutes on 2
cores. The costs are in doc/results.rst. Five ``[[rebuilt]]`` entries hold the committed
``samples/subset/tt_1v80/CELL.lib`` to the per-cell files just rebuilt in
``build/ci/lib/tt_1v80/``, with signoff's tolerance on Liberty figures. ``make subset-libraries``
writes those subset files from the records of a full run. It merges only the CI parts of each
cell under the name subset and writes the libraries to ``build/lib/subset/tt_1v80/``, from
where they are committed.

``signoff/sample_committed.toml`` judges every committed per-cell library, the ten cells of
a full ``make cells`` under ``samples/tt_1v80`` and ``samples/tt_0v80``. Its variables
``high`` and ``low`` name the two folders, and
``-D high=build/lib/tt_1v80 -D low=build/lib/tt_0v80`` points it at a fresh build instead.

We write no check that repeats these. What signoff leaves to us, and we check, is the
extraction against the kit, the quarter-step checks, the exact constraint bound at unseen
points, the written max_capacitance, the second measure of pin capacitance, and whether a
committed library still matches the tree. CI (``.ci/run``) stops if any tool of the flow is
missing, then runs ``make check-inputs``, the tests beside ``make ci-sample`` (pytest keeps
one core busy, and the subset fills the rest), and ``signoff run`` on every
``signoff/sample*.toml``, checks the pending list, and fails if any of them fails.
``make ci-sample`` simulates the committed netlists of ``samples/netlists``, which ``make
check-inputs`` has just held to a fresh extraction within 1e-4. A fresh extraction moves in
the sixth digit, and that once turned a refinement midpoint of edfxtp_1's DE setup_rise,
at its limit in the sample build, into an unlisted row in one CI run of two.

signoff finds a constraint of a committed file wrong only when the cell fails at its value or
still works 30% short of it, so a table a few picoseconds stale would pass.
``make check-inputs`` therefore recomputes the input digests of every committed per-cell and
subset library (``provenance.check``) and fails when an input has changed, is missing, is
recorded but no longer an input, or is an input but not recorded, and when the grid line
differs. The inputs include the kit's model library and the files its section includes, the
shipped header of the corner and libngspice. Magic does not give the same netlist twice to the
last digit (its capacitor order and extresist node weights move in the sixth significant
digit between runs), so the netlists a library was made from are committed under
``samples/netlists``. A recorded netlist digest is held to that copy, and the fresh extraction
to the copy within 1e-4 of every value (``provenance.same_netlist``). ``make samples`` copies
the libraries of a full run, the subset's and the netlists into samples/. It also checks that
each committed subset file is the committed full file of its
cv and cell less some timing groups (``merge.check_subset``). The header, the pins and every
cell and pin attribute must be equal, each template of the subset must stand in the full
file, and each timing group of the subset must stand once in the same pin of the full file.
Our own gates run in CI on the subset at tt_1v80, and on every cell at both cvs only in
``make cells``. Only a last line of ``SIGNOFF PASS`` means the models are signed off.

Yosys mapping
-------------

Every written library must serve synthesis. ``make check-mapping`` (``flop_slack/mapping.py``)
has Yosys map ``tests/cases/counter_arst.v``, a 4-bit counter with enable, load, a compare
output and an asynchronous active-low reset, onto each library that holds dfrtp_2, and
``tests/cases/counter_srst.v``, the same counter with a synchronous reset, onto any other.
The script runs ``synth``, ``dfflibmap -liberty`` and ``abc -liberty`` and writes the netlist.
The check fails when the library lacks inv_1 or nand2_1, when Yosys stops, or when the
netlist holds a cell that is not in the library, any unmapped internal cell or no flop of the
library. Icarus Verilog then simulates the RTL and the mapped netlist side by side, with the
kit's own cell Verilog models, for 200 cycles of inputs from a fixed seed with reset asserted
at the start and in the middle, and any mismatch or unknown output fails.

ABC refuses a library with fewer than three combinational cell classes, and a library of the
CI subset can hold only inv_1 and nand2_1. ABC is therefore given a copy of the library with
one more cell, a buffer with an area of 10⁶, which it never picks. Should it appear in the
netlist, the check fails like any other foreign cell. In CI the check runs on the library
just rebuilt and on the committed per-cell libraries of each sample cv, joined into one file
(``merge.join_files``).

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

* the other flops (sdfxtp_1, edfxtp_1) and the path cells (clkbuf_4, mux2_2, a21oi_1, and
  inv_1 and nand2_1 in the library)
* the supply sweep over every voltage of all five corners, with the lowest capture voltage
* the path set, its SPEF and SDC writers, OpenSTA timing, the transistor-level path runner and
  the gate between their slacks, with a failed verdict for a missing arc
* Yosys mapping of a small design with each written library
* the correlation report, FO4 normalisation, corner spread and the capture clock slew sweep
* the analytic write-1 hold model
* the three planted faults
