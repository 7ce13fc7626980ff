Twinpin method
==============

Flow
----

Work flows in one direction. The kit's Liberty header and the cell's kit netlist are read, a
SPICE deck is filled from a template in ``decks/``, ngspice runs it in a run folder of its own,
the measure stage turns the binary raw file into records, and the writer turns records into one
Liberty file a cell. make merges the cell files into one library a kit and corner.

.. list-table::
   :header-rows: 1

   * - Stage
     - Reads
     - Writes
   * - kit
     - ``$PDK_ROOT`` Liberty header, the cell's group, the LEF
     - units, thresholds, voltages, pins, functions, index grid, area
   * - netlist
     - ``sky130_fd_sc_hd.spice``, ``sky130_fd_sc_hdll.cdl``
     - ``build/netlist/KIT/CELL.spice``
   * - run
     - ``decks/*.sp`` filled by Tcl
     - ``build/run/KIT/CORNER/CELL/JOB/`` (deck, log, raw file, ngspice seconds)
   * - measure
     - raw files
     - ``build/records/KIT/CORNER/CELL/JOB.tcl``
   * - write
     - records, ``grids/KIT/CORNER/CELL.tcl``
     - ``build/lib/KIT/CORNER/CELL.lib``
   * - merge
     - cell files
     - ``build/lib/KIT/CORNER/twinpin_KIT_CORNER.lib``

Only units, thresholds, voltages, operating conditions, pin directions and functions, pg_pin
types and each cell's index values are taken from the kit's Liberty. No table value is read
from it for the product. Area comes from the kit LEF.

A record is a flat Tcl dictionary with the figure in SI units, the conditions (pin, edge, side
vector, slew, load, window) and the run folder and run index that produced it. A missing,
non-finite or out-of-range figure stops the job with the run folder named.

Builds
------

make generates ``build/jobs/KIT_CORNER.mk`` with one rule a job. The cell list of the last
build is kept in ``build/jobs/KIT_CORNER.cells``, which is rewritten only when CELLS changes,
and both the jobs file and the merged library depend on it. A new list therefore rebuilds the
jobs and merges only the cells it names. A cell that the kit lacks stops the build with the
kit's "no cell" error.

Each make runs its goals in a second make that holds ``flock`` on ``build/lock``. A second
build in the same tree is refused with the owner line of the first (goals, folder, process and
start time), because two builds would overwrite each other's extension, records and run
folders.

A job simulates in ``JOB.try`` next to its run folder and renames it over the run folder only
once its records are measured, so a failed or stopped try leaves the last good run folder that
the old records name. ngspice is started under ``setpriv --pdeathsig KILL``, so that it ends
with the job that started it when make is stopped. A failed ngspice session is reported with
the first log line that matches an error pattern, or with its exit status and the last lines
of ``run.log``, and the try folder is named.

``make lib`` counts the jobs that are out of date with a dry run of make, prints
``[N/TOTAL] JOB SECONDS`` as each job finishes, and closes with the library written, its cells
and the wall time. A timing job that is expected to run over a minute says so when it starts.
The estimate is the last run's time where a record exists, and otherwise 0.4 s a transient,
the slowest rate of the timing jobs of ``make -j2 lib`` on commit 45057b2.

Committed samples
-----------------

The timing tables of every cell are too many to simulate in every CI run, so each cell's Liberty
file is committed in ``liberty/KIT/CORNER/CELL.lib``. ``make samples`` simulates every cell on
its committed grid (``make lib FULL=1``) and copies each per-cell file there with two comment
lines in front. The first names the command and the commit, and the second is the stamp, a
SHA-256 digest of each input:

.. list-table::
   :header-rows: 1

   * - Part
     - Digest of
   * - netlist
     - the cell's netlist text as the netlist stage writes it
   * - header
     - the kit's Liberty header as read
   * - decks
     - the capacitance and timing decks in ``decks/``, three-state and flip-flop ones included
   * - code
     - the Tcl and C++ of the stages that simulate and measure
   * - grid
     - the cell's committed grid file

``make lib`` simulates the timing of the cells named by REBUILT in the Makefile (hd inv_8,
xnor2_1 and einvp_1, hdll xnor2_1, mux2i_1 and dfrtp_1, chosen by code path a kit), measures the
capacitance of every cell afresh, and writes every other cell from the tables of its sample
through the current writer with the fresh capacitance. LEFT_OUT in the Makefile names cells
that are built and compared with their samples but left out of the merged library, because
their model misses a gate, and each of them stands in signoff/pending with its measured error.
A combinational group of a sample is read back to its side vector by its ``when`` condition, and
one whose condition is not a switching vector of that pin and sense is refused. The writer
refuses a sample whose stamp
differs from its current inputs, and ``make check-samples`` checks every stamp, naming the
inputs that changed. The [[rebuilt]] entry of the sign-off configuration compares every
per-cell file with its sample, so the rebuilt cells are compared whole and the others on their
fresh capacitance, within 1 % or 0.5 ps. ``make check-count`` fails when the records of the
build hold more transients than the budget in the Makefile (TRANSIENT_BUDGET).

Records depend on the code of their own stage and on the cell's netlist file. Netlist files are
written with the jobs file and only where their text changed, so a patch to the netlist stage
re-simulates only the cells whose netlist it changes, and a patch to the writer re-simulates
nothing.

Netlists
--------

The hd cells are taken from the kit's SPICE netlist as written. The hdll kit ships only a CDL
netlist, which is converted for ngspice. Each M line becomes an X line on the ``sky130_fd_pr__``
model of the same name, and the instance parameters w, l, m, mult, sa, sb and sd are kept as
written. Their values are in microns, which the combined models' ``.option scale=1.0u`` expects.
topography, area and perim are dropped, continuation lines are joined and comment lines are left
out. Any other device, parameter or model stops the conversion with the CDL file and line named.
Only the core devices nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt are
accepted, so the kit's resistor cells such as conb_1 are refused. The written netlist says on its
first line that it was converted.

The combined models bin nfet_01v8 from a width of 0.42 um, and ngspice finds no model for a
narrower one. The four pass devices of hdll dfrtp_1 are 0.36 um wide, so an nfet_01v8 narrower
than 0.42 um is written on special_nfet_01v8, the model that the hd SPICE netlist gives the
same four devices of hd dfrtp_1. No other cell of the eight has such a device.


Simulation
----------

Models come from ``libs.tech/combined/sky130.lib.spice`` with the corner's section. The kit's
``spinit`` is copied into every run folder as ``.spiceinit`` at run time, with
``set num_threads=1`` added. Every deck runs all the runs of its job in one ngspice session:
the run list is passed as vectors, and a ``while`` loop in the control language alters the
sources, runs the transient, extends the stop time by doubling up to a fixed count and writes
one plot a run to the raw file. Only the vectors that are read are saved.

The input is an ideal ramp. A table slew s is ramped rail to rail in s x derate / (upper -
lower), and a measured output transition is written as t(upper - lower) / derate. The derate is
1.0 in hd and 0.75 in hdll.

Storage state
-------------

A flip-flop is put into a known state inside the transient of every run, by a preamble of edges
on its own pins ahead of the measured edge (``decks/sequential_capacitance.sp`` and
``decks/sequential_timing.sp``). The preamble was chosen over ``.ic`` or ``.nodeset`` on the
internal nodes because it needs no node names, which differ between the hd SPICE netlist, the
converted hdll CDL and a Magic netlist, and because it reaches only states that the cell can
reach from its pins. The cost is simulated time. ngspice takes one maximum step for the whole
transient, so the preamble is stepped as finely as the measured edge.

Every input is a piecewise-linear source with six levels, and each change between two levels
takes 50 ps. The operating point at time 0 has RESET_B asserted, which empties the slave, and
CLK low, where the master follows D. The capture edge of CLK then takes the stored bit into the
slave. A state with CLK high keeps CLK high from the capture on, so that D changes only while
the master is closed.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts at
     - CLK
     - D
     - RESET_B
   * - cleared
     - 0
     - low
     - stored bit
     - low
   * - released
     - 0.1 ns
     - low
     - stored bit
     - high
   * - capture
     - 0.55 ns
     - high
     - stored bit
     - high
   * - clock set
     - capture + 0.45 ns, + 60 kOhm x load where the capture moves Q
     - state
     - stored bit
     - high
   * - state
     - clock set + 0.35 ns
     - state
     - state
     - state
   * - measured edge (t0)
     - state + 0.55 ns
     - moves if measured, else stays
     - moves if measured, else stays
     - moves if measured, else stays

The load term gives Q about eight time constants to settle at the heaviest load. Q's rising
output resistance is 7.6 kOhm on hd, from a rise_transition of 1842 ps at the 10 ps slew and
175 fF (``make lib CELLS=dfrtp_1 FULL=1`` on commit 90e49b1). RESET_B is asserted again in the
state phase only where the state has it asserted, and such a state holds a stored 0.

Everything is measured from t0. Crossings are taken after t0, the pin charge is integrated from
t0, and the settling bound of the capacitance run is a share of the peak pin current after t0,
so the preamble's own edges on the measured pin add nothing.

A run whose state is not the one set fails with its run folder and the state named. When the
measured edge starts, Q must lie within 1 % of VDD of the level of the stored bit, and a
capacitance run must end with Q at the level that the state model gives after the edge, within
10 % of VDD. The master is not observed directly. A master in the wrong state shows as a Q that
does not move on a switching clock edge.

The state model gives the master and the slave after an edge from the levels before it. The
master follows D while CLK is low and keeps the captured bit while CLK is high, the rising CLK
edge copies the master into the slave, and an asserted RESET_B empties the slave and a closed
master. An edge switches where it changes the master or the slave, and is held otherwise. Only
the ff groups of the kits' dfrtp_1 are characterised (clocked_on, next_state and clear each one
pin), and a preset, a next_state function or an input outside the ff group stops the job with
the cell named.


Pin capacitance
---------------

The pin is ramped at each index_1 value of the kit's own grid, with the output loaded by the
cell's fourth kit index_2 value. The written figures are taken at the fourth kit index_1 value,
0.122474 ns in every cell of both kits, which grid refinement never moves. The current of the
ramp source is integrated and divided by the swing up to the window's end, over four windows:

.. list-table::
   :header-rows: 1

   * - Window
     - From
     - To
     - Used for
   * - ramp
     - ramp start
     - ramp end
     - rise and fall figures
   * - settled
     - ramp start
     - the pin current stays below 1e-3 of its peak
     - Miller part
   * - delay
     - ramp start
     - the ramp crosses the input delay threshold (input_threshold_pct_rise or _fall)
     - ranges
   * - slew
     - ramp start
     - the ramp crosses the last slew threshold of its edge (slew_upper_threshold_pct_rise rising,
       slew_lower_threshold_pct_fall falling)
     - ranges

Each side vector of the other inputs is either switching (the pin changes the output) or held.
Where a side vector holds the output, as on nand2_1, a2bb2oi_1 and mux2i_1, every held vector
is simulated and no source is placed on the output. Where none does, as on inv_8 and xnor2_1,
the output is held by an ideal source at its starting level through 1 ohm, once for each
switching vector. buf_1 has no side input, so its one switching run has an empty side vector
and its held run uses the source. The report names the method of each pin.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - rise_capacitance, fall_capacitance
     - largest switching figure, ramp window, at the cell's fourth index_1 slew
   * - capacitance
     - mean of rise and fall
   * - rise_capacitance_range, fall_capacitance_range
     - least and largest, over the states the pin takes in a circuit and over the written slew and
       the slower kit slews up to the second-to-last, of the larger of a run's delay-window and
       slew-window figures
   * - Miller part (report only)
     - settled switching figure less settled held figure at the same slew, of the same side
       vector where a source holds the output and the largest one where side vectors hold it

OpenSTA loads a net with the top of each range for a maximum delay and with the bottom for a
minimum delay, on every path through the net, so the two ends are the lightest and the heaviest
load that the pin presents in a circuit. The bottom is the least figure over the pin's states, a
rule that errs early paths fast: where side inputs can hold the output, it is that held state's
charge, which OpenSTA also gives the pin where it switches on an early path. The path check holds
such rows to its class bound (Path check). Its states there are its switching vectors, the vectors
whose side inputs hold its output, and the states that the plans of a flip-flop and a
three-state pin give. An output held by an ideal source never occurs on inv_8, xnor2_1 or buf_1,
and is left out. So are the kit slews below the written one, whose ramp windows close before the
Miller charge has flowed (hd inv_8 A rising draws 14.68 fF per volt up to its last slew threshold
at 0.023 ns, against 16.58 fF at the written slew), and the slowest kit slew, 1.5 ns, which is slower
than the edges of the path check's nets (hdll inv_8 A falling draws 17.70 fF per volt up to its
last slew threshold at 0.65 ns and 18.26 fF at 1.5 ns, and buf_1 drives it at 142 ps in
OpenSTA's report of buf_inv_nand, ``make check-paths`` on commit 7494877).

A pin's charge is not spread evenly over its swing. With B low, hd nand2_1 A draws 1.78 fF per
volt up to the rising delay threshold, 1.58 fF up to the last slew threshold and 1.45 fF over the
whole ramp; falling, 1.13 fF and 1.35 fF against 1.45 fF. OpenSTA gives the driving arc one
capacitance for both its delay, read at the delay threshold, and its transition, read up to the
last slew threshold, so each run counts with the larger of its delay and slew windows. The hd
nand2_1 A ranges are thus 1.78 to 2.13 fF rising, from B low at the written slew to B high at
0.65 ns, and 1.35 to 1.84 fF falling. The named path buf_nand_fanout of the path check loads a
buf_1 with the path's own nand2_1 A and 16 more, held with B low early and switching with B high
late, and times both. The written rise and fall figures are ramp windows and can lie outside
their ranges: hd inv_8 A rise is written 16.43 fF with a range of 16.58 to 17.44 fF, and buf_1 A
rise 1.64 fF with 1.72 to 1.74 fF. The capacitance figures of these two paragraphs are from the
records of ``make samples`` on commit 50b8ccf.

The second simulation drives inv_8 A of each kit with a constant current I = C_mean x VDD / T_ramp
after the pin is released from its start level. Its figure is I times the time the pin takes
to reach the far rail, divided by VDD, which is the quantity the ramp-window figure measures.
A library without inv_8 takes the first input pin of its first cell instead.
The figure between the slew thresholds is reported beside it and not compared, because on an
inverting pin the Miller charge falls mostly inside that window. On inv_8 A the 20 to 80 %
figure was 18.06 fF on the rising edge against 16.43 fF by charge
(``reports/capacitance_sky130_fd_sc_hd_tt.md``, made by ``make check-capacitance`` at commit
483abde).

The same check reads the input ramp of the capacitance run behind each compared figure from
that run's raw file, between the slew thresholds, and divides the time by
slew_derate_from_library, as Liberty reads a slew. The result must equal the table slew of the
run within 5 %. An hdll ramp made without the derate (a 1.5 ns table slew ramped rail to rail
in 2.5 ns) would read 2.0 ns, 33 % long.

Every attribute that lies more than 25 % from the kit is listed by cell and pin with its error,
in the report and in the output of ``make check-capacitance``. The list is not gated.

Three-state cells
~~~~~~~~~~~~~~~~~

einvp_1 drives Z with the inverse of A while TE is high and leaves Z floating while TE is low.
Its pins are measured by the same charge method in ``decks/three_state_capacitance.sp``, where Z
is tied to an ideal source through a 1 ohm switch. The switch stays closed for the whole run
(held), is opened 50 ps before the ramp starts (preset), or stays open (free).

.. list-table::
   :header-rows: 1

   * - Pin
     - Runs
     - Z during the run
     - Written
   * - A
     - switching with TE high, held with TE low
     - free and loaded with TE high, held at its starting level with TE low
     - largest switching figure of each edge
   * - TE
     - rising and falling with A low and with A high, the rising edge switching and held
     - preset at the other rail (rising, switching) or at its driven level (rising, held), free
       and driven until TE falls (falling)
     - largest switching figure (rise) and largest held figure (fall)
   * - Z
     - rising and falling with TE low, at both levels of A
     - ramped by the pin source, no load
     - largest figure of each edge, and the larger of the two as capacitance

A floating node has no DC level, so the held runs of A keep Z with the source at the level it
was last driven to, which is the inverse of A before the ramp. The report names this method
``disabled``.

A falling TE turns the driver off and Z stays at its old level, so that edge has no switching
vector. The written fall figure of TE is the largest held figure at the fourth slew over both
levels of A. Its records carry the method ``largest_held``, the report's held column adds
"fall largest held", and the falling edge has no Miller part. The writer stops on a pin that
has neither a switching nor such a held figure at that slew. The rising Miller part of TE is
taken against the held run of the same level of A.

In Liberty the capacitance of a three-state output is the load it presents with its driver
off. Z is therefore ramped by the pin source with TE low, and only the ramp window is used. The
node between the off driver's two series transistors keeps draining through one of them in weak
inversion for nanoseconds after a falling ramp, so the pin current does not fall to 1e-3 of its
peak and no settled figure is taken. The capacitance report lists Z in a section of its own,
with the figure of each level of A, and Z takes no part in the median gate.

Two tests hold the output figure to an independent value (``tests/tristate.test``). A 1.5 fF
capacitor in place of the cell reads 1.5 fF within 2 aF on both edges and at both levels of A.
On the kit netlist, a constant current I = C x VDD / T_ramp charges Z from 0 V with TE and A low,
and I times the time Z takes to reach VDD, over VDD, must agree with the rising figure at the
fourth slew within 5 %. It gave 1.568 fF against 1.541 fF by charge in hd (+1.8 %) and 1.742 fF
against 1.692 fF in hdll (+2.9 %).

.. list-table:: einvp_1 capacitance in fF at the fourth slew and load (``make lib CELLS=einvp_1
   FULL=1`` of each kit at commit a8d6d23)
   :header-rows: 1

   * - Pin
     - hd rise, fall
     - hd kit rise, fall
     - hdll rise, fall
     - hdll kit rise, fall
   * - A
     - 1.789, 1.590
     - 2.528, 2.278
     - 1.954, 1.711
     - 2.550, 2.217
   * - TE
     - 1.965, 1.823
     - 2.541, 2.504
     - 2.023, 1.829
     - 2.543, 2.462
   * - Z
     - 1.541, 1.422
     - 1.926 (capacitance only)
     - 1.692, 1.578
     - 1.920 (capacitance only)

Every figure lies 12 to 30 % below the kit, as the input pins of the other cells do on the
kit's netlists, which carry no source or drain areas.

Flip-flops
~~~~~~~~~~

The pins of dfrtp_1 are measured in the states of the state model (section Storage state), each
state at every kit slew and in both edges. An edge is switching in a state where it changes the
master or the slave, and held where it changes neither. RESET_B stays released in the states of
D and CLK, and takes every state in its own runs.

.. list-table::
   :header-rows: 1

   * - Pin
     - Switching states
     - Held states
   * - D
     - CLK low, where the master is open (IQ low and high)
     - CLK high
   * - CLK, both edges
     - D differs from IQ, so the rising edge moves Q and the falling edge the master
     - D equals IQ
   * - RESET_B falling
     - IQ high (CLK and D low and high)
     - IQ low
   * - RESET_B rising
     - none
     - every state, which has IQ low

Q is loaded by the cell's fourth index_2 value and is left free, as on a combinational cell
whose side vectors hold its output. Every held state is simulated, and the Miller part is the
settled switching figure less the largest settled held figure at the same slew. The report
names this held method ``state``. The release of RESET_B changes no stored node in any state,
so its edge has no switching run. Its written rise figure is the largest held figure at the
fourth slew, it has no Miller part, and the report names its method ``largest held``. The
writer refuses an edge that has neither a switching run nor such a held run at that slew.

.. list-table:: dfrtp_1 pin capacitance in fF at the fourth slew and load, against the kit
   (``make samples CELLS=dfrtp_1`` on both kits at commit dd6e767)
   :header-rows: 1

   * - Pin
     - hd rise, fall
     - hd kit rise, fall
     - hdll rise, fall
     - hdll kit rise, fall
   * - CLK
     - 1.327, 1.187
     - 1.871, 1.706
     - 1.418, 1.245
     - 1.875, 1.666
   * - D
     - 1.076, 0.957
     - 2.006, 1.949
     - 1.123, 0.999
     - 1.880, 1.767
   * - RESET_B
     - 1.925, 1.895
     - 3.632, 3.561
     - 2.068, 2.009
     - 3.589, 3.458

D and RESET_B lie 40 to 51 % below the kit and CLK 24 to 30 %, where no combinational pin of hd
lies more than 26 % below it. D reaches two gates of 0.42 um and RESET_B four, so that D's figure is
close to that of nand2_1 A scaled by the gate width (1.77 fF x 0.84 / 1.65 = 0.90 fF). The gap
is the wiring, which the kit's netlists lack. On the Magic netlist of hd dfrtp_1 the extracted
stage gave the figures below, each within 7 % of the kit (``bin/twinpin extracted
sky130_fd_sc_hd tt dfrtp_1 PIN`` for each pin at commit a76d10f).

.. list-table:: hd dfrtp_1 pin capacitance in fF on the Magic netlist
   :header-rows: 1

   * - Pin
     - Extracted rise, fall
     - Kit rise, fall
   * - CLK (D = 0, IQ = 1)
     - 1.945, 1.708
     - 1.871, 1.706
   * - D (CLK = 0, IQ = 0)
     - 2.088, 1.874
     - 2.006, 1.949
   * - RESET_B (CLK = 0, D = 1)
     - 3.804, 3.805
     - 3.632, 3.561


Extracted netlists
~~~~~~~~~~~~~~~~~~

The kit's SPICE netlists, which every job simulates, carry no wiring capacitance and no source
or drain areas. ``make check-capacitance`` has ``signoff extract`` write the Magic netlist of
every built cell to ``build/extracted/``, and ``bin/twinpin extracted KIT CORNER CELL PIN`` runs
the capacitance deck of one pin on it. Only the switching run of each edge at the written
figure's slew, load and side vector is simulated, and the records are written to
``build/check/KIT/CORNER/CELL/extracted_PIN.tcl``. The pin of a cell is taken from
``EXTRACTED_PINS`` in the Makefile, or else it is the cell's first input. The report gives the
plain, extracted and kit figures with the share of the gap closed, (extracted - plain) / (kit -
plain), and names the pins that were not measured. These figures are not gated. With the stage,
``make check-capacitance`` took 22 s on two cores for the two default cells (commit 72f4ad4) and
38 s for the six cells below (commit 2373035), each time with the library merge.

.. list-table:: Input capacitance in fF at the fourth slew and load
   (``make check-capacitance CELLS="inv_8 xnor2_1 nand2_1 buf_1 a2bb2oi_1 mux2i_1"`` at commits 77b96eb
   and 2373035, which gave the same figures)
   :header-rows: 1

   * - Pin
     - Kit netlist rise, fall
     - Extracted rise, fall
     - Kit Liberty rise, fall
     - Gap closed rise, fall
   * - inv_8 A
     - 16.427, 15.051
     - 19.117, 17.260
     - 18.467, 16.840
     - 132 %, 123 %
   * - xnor2_1 A (B = 1)
     - 3.814, 3.666
     - 4.474, 4.275
     - 4.677, 4.339
     - 77 %, 90 %
   * - nand2_1 A (B = 1)
     - 1.773, 1.765
     - 2.140, 2.121
     - 2.375, 2.254
     - 61 %, 73 %
   * - buf_1 A
     - 1.637, 1.568
     - 2.229, 2.005
     - 2.191, 2.015
     - 107 %, 98 %
   * - a2bb2oi_1 A1_N
     - 2.012, 1.840
     - 2.378, 2.164
     - 2.479, 2.279
     - 78 %, 74 %
   * - mux2i_1 S (A0 = 0, A1 = 1)
     - 3.962, 3.756
     - 4.856, 4.486
     - 4.829, 4.476
     - 103 %, 101 %

The stage is checked by hand against the wiring of the pin net. Each capacitor on the net is
weighted by (1 - dV / dV_pin) over the ramp, where supplies and side pins stand still and the
output changes as the run recorded. In the runs of the table above, nand2_1 A gives 0.380 fF rising and 0.363 fF
falling against 0.368 fF and 0.356 fF measured (+3.4 % and +1.9 %), and on inv_8 A rising 2.696
fF against 2.690 fF (+0.2 %). On inv_8 A falling it gives 2.411 fF against 2.209 fF (+9.1 %),
because the added drain areas slow the output, which rises 1.171 V over the ramp against 1.316 V
on the kit's netlist, and so take charge off the transistors' own overlap capacitance. No hand
figure is given where the pin couples to an internal net, whose voltage is not saved.

Admittance fit
--------------

One ngspice session a cell runs an AC analysis of the input admittance of every pin at each DC
input state, from 1 MHz to 100 GHz at 10 points a decade. A state is each distinct side vector,
output hold and stored bit of the pin's charge runs, so every switching and every held vector of
every pin is covered, and a pin held by a source (inv_8, xnor2_1, buf_1) has one held state for
each output level its edges start from. Each state is an instance of the cell in one deck, and
the instances share only the ideal supplies. The pin source of each instance carries the DC bias
and an AC magnitude of 1 V, a free output carries the cell's fourth index_2 load, and a held
output is tied through 1 ohm to a source at its level, as in the charge runs. The pin is biased
at 33 points from 0 V to the supply, with an operating point and an AC analysis at each.

33 bias points are used rather than 9, because C(V) has a narrow peak where an internal node
switches. On hd xnor2_1 B with A high and the output held at 1.8 V the low-frequency C is
9.42 fF at 0.79 V and about 4 fF on either side. Simpson's rule on 9 points put that state's
charge 0.21 fF (5.5 %) below its settled figure of 3.905 fF, 17 points 0.18 fF above it, 33
points 0.009 fF below and 65 points 0.003 fF below (``tclsh bench/bias_points.tcl
sky130_fd_sc_hd tt xnor2_1 B "A 1" 1.8`` on commit 0da83cb).

A three-state output that the state leaves free is tied through 1 GOhm to the level it starts
from, so that with the driver off its operating point is that level rather than where leakage
puts it (1.34 V for hd einvp_1 Z with A low and TE low, in a probe of the review of this part).
The pole of that tie lies far below the
sweep.

A flip-flop's stored bit is set by ``.nodeset``. A transient of four instances comes first in
the same run folder. The clear is asserted and released, the data pin takes the bit, the clock
captures it, and the data pin returns to 0, so every instance ends at the same input levels
with the bit stored and the clock at either level. The internal nodes whose end levels differ
by more than half the supply between the two bits, at either clock level, hold the bit, and only
those are set, at their levels with the clock at its active level where a node differs at
both. A nodeset on nodes that follow the inputs is harmful: with the clock buffer's nodes set at
the wrong clock level the master opened while the operating point was found, and a stored 1
came out as Q at 0 V. With the levels of the clock away from its active level, a held state
swept on the clock (hd dfrtp_1 with D and the bit high) lost its bit from 0.79 V up. These
cases, and the stepping below, were seen in admittance jobs run while the stage was built,
before commit a6dea7e, whose run folders were not kept.

ngspice drops the nodesets when it falls back to gmin or source stepping, which it did at two
biases of hd dfrtp_1 with its default of 100 iterations, so the deck allows 1000, and a
flip-flop job whose log shows stepping fails. The output of every state is read at the first
and last bias, and of every held state at every bias, and must stand where its inputs and
stored bit put it, within 10 % of the supply. A driven three-state output is judged only where
its driver is on, and a held output and an output that is the pin are not judged. A job whose
operating point misses fails with its run folder named. A flip-flop's operating points capture
nothing, so a state in which the clock edge would store another bit keeps its own bit at every
bias, and its figures are reported and not compared.

The input impedance Z = 1/Y is modelled as the shunt branch of the wide-band spiral-inductor
paper (section II, equation 2), a capacitor C in series with G-C sections:

    Z(jw) = 1/(jwC) + sum of 1/(G_i + jwC_i)

Every other frequency is held out of the fit. C is read from the lowest decade of the fitted
points, where w Im Z is fitted as (a + bx)/(1 + gx) in x = (w/w_lowest)^2 and read at x = 0. A
pole below the start of the sweep (g above 1) is merged into C by the same form in 1/x. The
remainder Z - 1/(jwC) is a sum of terms r_i/(jw - p_i), with r_i = 1/C_i and p_i = -G_i/C_i.
Cauchy's method of the paper (section III) writes it as N(jw)/D(jw) of degrees N - 1 and N,
sets T(jw_m) D(jw_m) - N(jw_m) = 0 at every fitted frequency, splits real and imaginary rows,
and takes the coefficient vector of unit norm as the right singular vector of the least
singular value (Eigen BDCSVD). Frequencies are normalised by their geometric mean and the data
by its geometric-mean magnitude.

The rows of each frequency are weighted by ``1/|Z|``, and 3 further solutions divide them by ``|D|``
of the solution before (the iteration of Sanathanan and Koerner), so that every row measures the
relative error of the fitted impedance, as the held-out check does. Without weights the real part of
the remainder at the lowest frequencies, a few parts in 1e4 of ``|Z|`` that the device models give
with either sign (-3 pS on hd nand2_1 A with B low at 0.45 V, the case
``tests/cases/admittance/nand2_1_held_b_low.tcl``), outweighed the sections at gigahertz and refused
every order on held pins behind an off series transistor. Of the 3069 fits of each kit's states at
33 biases, plain rows left 373 (hd) and 354 (hdll) without an order within 5 %, ``1/|Z|`` rows 54
and 37, and ``1/|Z|`` rows with 3 further solutions 7 and 4 (``tclsh bench/weights.tcl KIT tt`` on
the runs of ``make check-admittance`` at commit 0da83cb).

Poles must be real and negative and residues positive. Orders 0 to 3 are tried in turn and the
least order whose network reproduces the admittance within 5 % at every held-out frequency is
kept. A pin with any state at any bias past 5 % at every order is left out of the fitted set,
and stands in ``signoff/pending`` under ``twinpin:admittance-fitted`` with its measured error
until it passes.

``make check-admittance`` depends on the capacitance records of every pin and compares the fit
with their charge figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound
   * - admittance of every state of a pin in the fitted set, at every bias
     - the held-out frequencies
     - 5 %
   * - C of a held state, or of a switching state whose output the pin drives, integrated over
       the bias by Simpson's rule, over the swing
     - the settled figure of the same state at the cell's fourth slew
     - 0.2 fF or 3 % of the settled figure, whichever is larger
   * - Miller part of the capacitance report
     - the settled switching figure less the AC charge of the held state behind the Miller part
     - 0.2 fF or 3 % of the AC figure

The switching states compared are those of combinational cells and of a three-state cell's data
pin, whose DC sweep takes the output where the ramp takes it. A Miller part alone compares the
held AC charge with the settled held figure a second time, because the settled switching
figure stands on both sides, so the switching states are compared on their own. A Miller part
that lies past the bound from zero cannot agree with one of the other sign, so the bound judges
the sign as well. Nearer zero the sign is set by where a peak of C(V) falls in the bias grid:
buf_1 A, whose Miller part is 0.000 fF, came out between -0.038 and +0.016 fF from AC as its
peak was moved within the grid, in a probe of the review of this part. The report marks such a sign as not resolved.

A miss of the last two stands in ``signoff/pending`` under ``twinpin:admittance-agreement`` or
``twinpin:admittance-miller`` by cell and pin, and a row of ``twinpin:admittance-fitted`` gives
its figure as "at most X % in N states". The check fails on a miss that is not listed, on a
listed fit miss grown past its figure, on a listed pin that passes, on two rows of one pin,
and on a row of a measured cell that names a pin it did not measure. A row of a cell outside
the run's cell list is printed as not judged. A three-state output is measured with its driver
off over the ramp only, so it has no settled figure to compare.

The report ``reports/admittance_KIT_CORNER.md`` gives each pin's worst held-out error and
whether it is in the fitted set, each state's C at 0 V and at the supply, its charge, its
highest order, its worst held-out error and bias and its sections at the middle bias, and the
held charge and Miller tables.

Self-check
~~~~~~~~~~

``make check-fit`` builds the circuit of the spiral-inductor paper's Table I in one ngspice deck,
the single-loop and the double-loop model with both shunt circuits, and sweeps it from 1 MHz to
100 GHz at 10 points a decade. The table is kept in ``tests/fixtures/spiral_inductor_table1.tcl``
as the project reads the scanned copy: the loop inductances as 1 uH, because 1 pH would give a
coupling factor far above one, and the loop resistances as printed, 42427 Ohm and 2080.3 Ohm
(29470 Ohm for the single loop), which puts the double-loop poles at 6.75 GHz and 331 MHz. The
loops couple to the series inductor only.

The series impedance is read from the source that shorts port 2, and the shunt admittances from
both ports driven by equal sources, so that no difference of nearly equal currents is formed.
R_dc and L_dc come from lines of R against w^2 and of L against w^2 over the lowest decade,
because reading them at the lowest point leaves an error as large as the remainder there. The
remainder (Z - R_dc - jwL_dc)/w^2 equals the sum of M_i^2/(R_si + jwL_si), with positive
residues M_i^2/L_si, and is fitted by the same order search on plain rows with the 5 % bound on
the remainder at the held-out frequencies. The shunts are fitted as a pin is. Every element of
both models must be recovered within 2 %.

The analytical extraction of the BiCMOS inductor paper (section II) runs on the same data as a
second method and is printed beside, not gated: its equations 3 to 5 on the single-loop series
branch and 8 to 12 on the shunts, whose topology it covers with R_R2 = 0. k and tau are read
where k_ex and tau_ex are flat, taken as the longest run of at least 3 points whose logarithmic
slope stays within 0.02. Equations 11 and 12 are applied with the inverse of the bracket, which
the scanned copy lacks and the units need.

Delay tables
------------

Every input of a combinational cell is swept for each side vector that lets it switch the
output. The delay runs from the input's 50 % point to the output's 50 % point, and the
transition between the slew thresholds is divided by the derate. A timing job is split into
parts of three slew rows, each its own ngspice session.

Each side vector is written as a timing group of its own, with ``when`` naming the levels of
every other input and ``sdf_cond`` the same levels, as the sky130_fd_sc_hdll Liberty writes
these cells. a2bb2oi_1 A1_N, for example, has three groups, with ``when`` ``!A2_N&!B1&!B2``,
``!A2_N&!B1&B2`` and ``!A2_N&B1&!B2``. OpenSTA takes the slowest group of an arc for a late path
and the fastest for an early one where the side inputs are not constant, and the one group
that a constant side vector selects where they are. A cell with a single input (inv_8, buf_1)
has one group without a condition. The groups are written negative sense first, then by
related pin, then by side vector with the first side input most significant.

The sense of a side vector comes from the function and never from the pin name, so the inverted
inputs A1_N and A2_N of a2bb2oi_1 are positive_unate. An input that switches the output in both
senses, as xnor2_1 A and B and mux2i_1 S do, has groups of both senses. mux2i_1 S is
negative_unate with A0 low and A1 high and positive_unate the other way round.

The maximum transient step is never taken from the stop time, because the crossings are
interpolated linearly between time points and so move with the step. Each run is first
simulated with a maximum step of 1/40 of the input ramp, and its stop time is doubled until the
output has passed its last threshold. ngspice then measures the output transition between the
slew thresholds. Where 1/40 of that transition is shorter than the first step, the run is
repeated to the same stop time with that shorter step, and only the repeat is written. A longer
first tail therefore adds time points after the edge and none before it. With first tails of
0.2 and 0.3 ns, every table entry of inv_8 and xnor2_1 came out the same to the last digit,
where a step capped at 1/100 of the tail had moved a transition by up to 0.68 % and a delay by
up to 0.33 % (``tclsh bench/tails.tcl sky130_fd_sc_hd tt 2e-10 3e-10 inv_8 xnor2_1`` at commit
0d00a97, and with the deck and ``timing.tcl`` of commit 45057b2).

Three-state cells
~~~~~~~~~~~~~~~~~

A data input of a three-state cell is swept only in the side vectors in which the three_state
function leaves the driver on, so einvp_1 A is timed with TE high and never with TE low, and its
group carries ``when`` ``TE``. TE gets
an enable job and a disable job for each level of A, swept in ``decks/three_state.sp`` with one
run a grid point. The arcs are written as three timing groups of Z, each with four tables.

.. list-table::
   :header-rows: 1

   * - timing_type
     - related_pin
     - timing_sense
     - cell_rise
     - cell_fall
   * - combinational
     - A
     - negative_unate
     - A falls, TE high
     - A rises, TE high
   * - three_state_enable
     - TE
     - positive_unate
     - Z from high impedance to 1 (A low)
     - Z from high impedance to 0 (A high)
   * - three_state_disable
     - TE
     - negative_unate
     - Z from 0 to high impedance (A high)
     - Z from 1 to high impedance (A low)

The senses are the ones OpenSTA infers from the three_state function, so that enabling follows
TE and disabling opposes it. A side vector in which a pin turns the driver on and off gives
these two arcs for any enable function, and an active-low enable gets the opposite senses.

An enabled output starts at the other rail. Z is held at 0 V (A low) or VDD (A high) through a
1 ohm switch that opens 50 ps before the TE ramp starts, so that the driver alone moves it once
TE rises. The delay runs from TE's 50 % point to Z's 50 % point and the transition between the
slew thresholds is divided by the derate, as on every other arc.

A disabled output is timed against a pull. Z is loaded with the table load and tied to the
other rail by 10 kOhm for the whole run, and its driven level is read just before TE starts to
fall. The delay runs from TE's 50 % point until Z has moved 10 % of the swing (0.18 V) from that
level toward the other rail. The transition is the time Z takes between the slew thresholds
applied to its own excursion, from the driven level to the other rail (20 and 80 % of the way),
divided by the derate. The tail is doubled until Z has covered 90 % of the excursion, and the
run is repeated at 1/40 of that transition where this is the shorter step. OpenSTA 3.1.0 warns
(1210, missing rise_transition) on a three_state_disable group without transition tables, so
the measured transitions are written rather than none or a scalar.

The einvp_1 driver is weak against 10 kOhm. Under the pull it holds Z at 0.587 V driving high
and 0.499 V driving low in hd, and at 0.607 V and 0.527 V in hdll. Z therefore begins to move
while TE is still falling, and on slow TE edges it passes the 10 % point before TE's 50 % point,
so most 0 to Z delays are negative (64 of 99 entries in hd down to -631 ps, and 50 of 80 in
hdll down to -504 ps, in the committed samples). ``signoff run`` does not simulate three_state_disable arcs, so only the grid
refinement and ``make check-unseen`` hold these tables to ngspice.

OpenSTA adds the capacitance written on Z to the load of every arc that drives Z, while the
tables are simulated with the table load alone on the output and the cell's own capacitance
inside its netlist. An einvp_1 stage is therefore timed in OpenSTA with the 1.4 to 1.7 fF of its
own Z on top of the load that ngspice sees.

A chain of einvp_1 stages timed 26 to 52 % slow in OpenSTA against ngspice for that reason,
and 3 to 9 % with Z's capacitance removed from a copy of the library (measured while einvp_1 was
built, before commit b3ab4fa). einvp_1 is therefore left out of both written libraries
(LEFT_OUT in the Makefile) and stands in signoff/pending with that error. It is still simulated
in CI, written to its own cell file and compared with its committed sample, so its decks and
tables stay checked. It returns to the libraries once its tables take the load index as the
total net load, which is the external load plus Z's own capacitance.

Flip-flop arcs
~~~~~~~~~~~~~~

The arcs of dfrtp_1 come from the state model. An arc is an edge of an input that moves Q in
some state, and each such state is a timing job of one run a grid point, with the state set by
the preamble and the measured edge at t0. index_1 is the slew of the arc's input and index_2
the load on Q, as in the kit. The delay runs from the input's 50 % point to Q's 50 % point and
the transition is measured between the slew thresholds and divided by the derate, as for a
combinational cell.

.. list-table::
   :header-rows: 1

   * - Arc
     - timing_type
     - timing_sense
     - Tables and the state before the edge
   * - CLK rising to Q
     - rising_edge
     - non_unate
     - cell_rise and rise_transition from D = 1, IQ = 0; cell_fall and fall_transition from
       D = 0, IQ = 1; RESET_B released
   * - RESET_B falling to Q
     - clear
     - positive_unate
     - cell_fall and fall_transition from IQ = 1, D = 1, with CLK low and with CLK high

The clear arc holds, at every grid point, the largest delay of its two clock levels and, apart
from it, the largest transition. On the committed grids CLK low gave the larger delay at 33 of
the 49 points of hd and 34 of hdll, and CLK high at the others, by at most 2.5 %. The larger
transition came from the other level at 10 points of hd and 7 of hdll (records of ``make
samples CELLS=dfrtp_1`` on commit dd6e767).

The transition of the slower level alone would jump where the two delays cross. On hd at the
1.5 ns slew they cross near 15 fF, and at 13.2 fF CLK low gave 683.3 ps and 87.0 ps, CLK high
680.6 ps and 101.1 ps (the second iteration of ``make grid CELLS=dfrtp_1`` on commit 90e49b1,
before this rule). That jump of 14 % between neighbouring points kept the refinement from
meeting the bound. Every run of a flip-flop carries the rule (transition_rule largest in its
records), and it changes nothing on the CLK arc, which has one state a point.

D stands at the stored bit in the clear runs, as it does after the capture, because D reaches
only the master. With CLK low, where D does reach the master, hd runs with D = 0 and D = 1 gave
the same delay within 0.1 ps at the 10 ps slew and every kit load. Those runs were made while
the method was built, before commit 90e49b1, and their records were not kept.


Grids are refined by ``make grid`` and committed in ``grids/``. Starting from the kit's grid,
every interval midpoint on the grid lines and every table-cell centre is simulated and compared
with the bilinear estimate against the bound of 5 % or 2 ps, whichever is larger. On each axis
the one interval with the largest miss at or above 80 % of the bound gets its midpoint. A centre
counts for the axis whose one-axis estimate misses more. Refinement stops when nothing reaches
80 %, or when both axes hold 12 points, and the grid file records the worst remaining miss.
Every ``when`` group of a cell is judged on its own side vector.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Worst midpoint or centre (share of the bound)
   * - sky130_fd_sc_hd__inv_8
     - 12 x 12
     - 96 %
   * - sky130_fd_sc_hd__xnor2_1
     - 10 x 8
     - 73 %
   * - sky130_fd_sc_hd__a2bb2oi_1
     - 9 x 7
     - 70 %
   * - sky130_fd_sc_hd__mux2i_1
     - 10 x 8
     - 77 %
   * - sky130_fd_sc_hdll__a2bb2oi_1
     - 7 x 7
     - 79 %
   * - sky130_fd_sc_hdll__mux2i_1
     - 8 x 7
     - 77 %
   * - sky130_fd_sc_hd__nand2_1
     - 11 x 10
     - 79 %
   * - sky130_fd_sc_hd__buf_1
     - 8 x 7
     - 67 %
   * - sky130_fd_sc_hd__einvp_1
     - 11 x 9
     - 65 %
   * - sky130_fd_sc_hdll__einvp_1
     - 10 x 8
     - 66 %
   * - sky130_fd_sc_hd__dfrtp_1
     - 7 x 7
     - 60 %

The figures are those written by ``make grid`` into the committed grid files. The a2bb2oi_1 and
mux2i_1 grids of both kits were refined with a group per side vector (``make grid
CELLS="a2bb2oi_1 mux2i_1"`` with the code of commit 82e8d1e), where the faster vectors of mux2i_1 A0 and A1
asked for more points. On both einvp_1
grids the worst point was a 0 to Z delay of the disable arc. hdll dfrtp_1
keeps the kit's 7 x 7 grid, with a worst check point at 52 % of the bound, so neither kit's
dfrtp_1 needed a point beyond the kit's. Each of the two took one iteration of about 13 minutes
on two cores (``make grid CELLS=dfrtp_1`` on commit 7e1fe66).

Constraints
-----------

The setup, hold, recovery, removal and pulse width tables of a flip-flop are found by bisection,
one ngspice session for each kind of constraint (``lib/twinpin/constraints.tcl`` and
``decks/constraint.sp``). The pins come from the kit's ff group: clocked_on is the clock (CLK),
next_state the data pin (D), clear the clear pin and its asserted level (RESET_B, low), and the
output whose function is the state variable is observed (Q). Only the index values of each table
are read from the kit, by the variables of the kit's template, so the kit's order of axes does
not matter. Q is loaded by the cell's first index_2 value, 0.5 fF in both kits.

.. list-table::
   :header-rows: 1

   * - Group
     - Pin, related pin
     - Table
     - Axes (written order)
   * - setup_rising, hold_rising
     - D, CLK
     - rise_constraint, fall_constraint
     - D slew, CLK slew
   * - recovery_rising, removal_rising
     - RESET_B, CLK
     - rise_constraint
     - RESET_B slew, CLK slew
   * - min_pulse_width
     - CLK, CLK
     - rise_constraint (high pulse), fall_constraint (low pulse)
     - CLK slew
   * - min_pulse_width
     - RESET_B, RESET_B
     - fall_constraint (low pulse)
     - RESET_B slew

Two-axis tables are written on the template ``twinpin_constraint_3x3`` (variable_1
constrained_pin_transition, variable_2 related_pin_transition) and pulse widths on
``twinpin_pulse_3`` (related_pin_transition). A min_pulse_width group carries
related_output_pin where the kit's group has it, which in hd it does and in hdll it does not.

Trials
~~~~~~

Every trial is one transient from time 0 that first sets the stored state with a preamble of
edges and then applies the event. No internal node is named, so one deck serves the hd netlist
and the converted hdll netlist. Preamble edges are 50 ps rail to rail, except that in recovery
and removal RESET_B moves at the ramp of its least table slew, 0.01 ns (16.7 ps in hd, 12.5 ps
in hdll).

.. list-table::
   :header-rows: 1

   * - Time
     - Step
   * - 0
     - operating point with RESET_B asserted, CLK low and D at the level to be stored (D low in
       the running case of recovery and removal)
   * - 0.2 ns
     - RESET_B released, except for recovery and removal, where it stays asserted until the event
       in all but the running case
   * - 0.6 ns, 1.2 ns
     - CLK rises and falls, which stores D. In recovery and removal CLK pulses only in the CLK
       pulse case, under RESET_B, and in the running case D rises at 0.6 ns while CLK is low
       and RESET_B is asserted again at 1.2 ns
   * - 1.4 ns
     - CLK moves to its level before the event (high before a low CLK pulse and in one case of
       the RESET_B pulse)
   * - 1.6 ns
     - D moves to its level before the event
   * - 2.0 ns
     - Q must lie within 10 % of VDD of the stored level

A trial whose Q is wrong at 2.0 ns fails the job with the run folder, the point and the trial
named, because every later verdict would rest on a wrong state. The event edges are ideal ramps
of the table slews, made as in the delay tables, and every time below is taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - Table
     - Event
     - Q before, after
     - Delay timed from
     - Value
   * - setup rise, fall
     - D rises (falls) before CLK rises
     - 0, 1 (1, 0)
     - CLK rising
     - t(CLK) - t(D)
   * - hold rise, fall
     - CLK rises with D low (high), then D rises (falls)
     - 1, 0 (0, 1)
     - CLK rising
     - t(D) - t(CLK)
   * - recovery
     - RESET_B rises, then CLK rises with D high
     - 0, 1
     - CLK rising
     - t(CLK) - t(RESET_B)
   * - removal
     - CLK rises with D high, then RESET_B rises
     - 0, held at 0
     - none
     - t(RESET_B) - t(CLK)
   * - CLK high pulse
     - CLK rises and falls, D high (low)
     - 0, 1 (1, 0)
     - CLK rising (first edge)
     - width
   * - CLK low pulse
     - D set high (low) while CLK is high, CLK falls and rises
     - 0, 1 (1, 0)
     - CLK rising (second edge)
     - width
   * - RESET_B low pulse
     - RESET_B falls and rises, D high and CLK low (high)
     - 1, 0
     - RESET_B falling
     - width

A trial passes when Q at the stop time lies within 10 % of VDD of its final level and the delay
from the timed edge to Q's first 50 % crossing after 2.0 ns is positive and at most 110 % of the
delay at the large margin. Removal leaves Q unchanged, so its trial passes when Q stays within
10 % of VDD of its rail from 2.0 ns to the stop time. A pulse narrower than its own ramp is a
triangle whose peak falls short of the rail, and a pulse of width 0 just reaches 50 %.

A pulse width must hold whatever the other pins hold, so each pulse table has two cases, the
alternatives given in parentheses above. A trial runs its cases in turn and passes only when
every case passes, and the first case that fails ends it. The written width is therefore the
larger of the two, and each case has its own reference delay. On hd at a 0.01 ns RESET_B slew
the RESET_B pulse came out 118 ps with CLK low alone and 187 ps with both cases.

Recovery and removal must hold whatever the flip-flop did before RESET_B was asserted, so they
have three cases in the same way: RESET_B asserted while running (the running case above), a
CLK pulse under RESET_B, and a long reset, the operating point with RESET_B asserted. The
written value is the largest of the three. RESET_B falling while the cell runs leaves the
floating nodes between the series nfets of the reset paths below ground. In a transient of hd
with the running_reset history of ``decks/histories.list``, read at 5.9 ns, 3.5 ns after
RESET_B fell, a_1462_47# was at -0.321 V and a_639_47# and a_805_47# at -0.187 V, against
0.009 V and 0 V at the operating point. Removal is then larger, and a clock edge under RESET_B
takes the difference away again. Recovery is largest after the CLK pulse instead.

.. list-table:: hd at 0.01 ns on both axes, from each case alone
   :header-rows: 1

   * - Case
     - Removal
     - Recovery
   * - RESET_B asserted while running
     - 182.1 ps
     - -98.5 ps
   * - CLK pulse under RESET_B
     - 119.7 ps
     - -73.7 ps
   * - long reset
     - 171.3 ps
     - -94.7 ps

At the other eight points of hd the running case gave 11 to 20 ps more removal than the long
reset, and the CLK pulse gave 0 to 23 ps more recovery, the most at the 0.01 ns RESET_B
slew. The faster RESET_B is asserted, the larger the removal that follows: with assertion edges
of 5, 20, 50, 300 and 1000 ps, removal in the running case came out 185.2, 181.6, 179.4, 177.0
and 176.0 ps, so RESET_B is asserted at the fastest slew of its table. The edges of the CLK
pulse (16.7 ps, 50 ps, 1 ns) left recovery at -73.73 ps, so CLK keeps 50 ps. Four more
histories never gave more than 0.3 ps above the largest of the three: the running case followed
by a CLK pulse (all nine removal points, five recovery points), the CLK pulse with D low until
after it (nine removal points), Q stored high before RESET_B (removal at 0.01 ns, 181.5 against
181.6 ps with 20 ps edges) and RESET_B asserted while CLK was high (three removal points). These
figures are separate bisections of the hd netlist at commit 6b52f80 to 0.2 ps, with 5 ps
steps, the clock edge at 5 or 6 ns and the preamble edges at 16.7 ps unless named, run by a
script that is not part of the project. ``make check-constraints`` holds two of the histories
edge by edge at 0.01 ns on both axes (section Search).

The large margin L is 1.5 ns plus half of each event ramp (for a pulse, 1.5 ns plus the ramp),
so that at L the two ramps are 1.5 ns apart. Values run from -L to L (pulse widths from 0 to
L), and the fixed edge is placed so that the constrained edge at the end of that range starts
0.1 ns after the state check. The stop time is 2 ns after the latest edge of the range ends, and
the maximum step is 1/40 of the shorter event ramp but never below 5 ps. On hd setup at 0.01 ns
slews, a floor of 0.42 ps (the plain 1/40), 2 ps and 5 ps gave the same constraint in 16
trials each, with every delay short of the 110 % limit within 0.04 ps of the others, and the
session took 37.7 s with the 2 ps floor against 24.2 s with 5 ps.

Search
~~~~~~

Every constraint passes at large values, which the search takes as its direction. The session
first runs the large margin, whose delay is the reference of that point, and a reference run
whose Q does not settle at its final level fails the job. It then tries the pass end of the
starting bracket, which must pass, and the fail end, which must fail. An end that does not hold
is moved outward by the bracket width, doubled at each move, up to 12 moves for the two ends
together and never past the range. An end that failed to hold becomes the other end of the new
bracket. A bracket that still does not hold, or that reaches the end of its range, fails the
job with the point named. Bisection then halves the bracket until it is at most 0.5 ps wide,
in at most 24 steps, and the pass end is written. A bracket still wider after 24 steps fails.

Without a committed value the bracket is the whole range, which takes 15 to 17 trials a point.
Where the committed sample ``liberty/KIT/tt/KIT__dfrtp_1.lib`` exists and its stamp equals
the digests of the current inputs (the stamp of a flip-flop also covers this deck and
``constraints.tcl``), each point starts from its committed value v with the bracket v (pass)
and v - 0.5 ps (fail), the fail end taken a hair inside so that rounding never asks for one
more step. When both ends still hold, the point takes three trials and v is written again,
and where they do not, only the end that failed is widened.

Each trial's figures (Q at 2.0 ns, Q at the stop time, the delay and the largest departure of Q)
and the deck's verdict are written to ``trials.raw``, and the bracket and range as ngspice read
them to ``searches.raw``. The job judges every trial again in Tcl and replays the search from
those values on those verdicts. A value, verdict or ending that differs from the replay fails
the job, so the control language and the Tcl search cannot drift apart. The replay starts from
the values as read because ngspice parses decimal text to a slightly different double than Tcl
does, and a bracket exactly 0.5 ps wide then ended in one and was halved once more in the other.

.. list-table:: Cost of the constraint jobs of dfrtp_1, one core a job
   :header-rows: 1

   * - Job
     - Points
     - hd, wide
     - hdll, wide
     - hdll, from the committed values
   * - setup
     - 18
     - 300 transients, 208 s
     - 300 transients, 224 s
     - 54 transients, 41 s
   * - hold
     - 18
     - 300 transients, 241 s
     - 300 transients, 242 s
     - 54 transients, 45 s
   * - recovery
     - 9
     - 308 transients, 202 s
     - 324 transients, 202 s
     - 63 transients, 44 s
   * - removal
     - 9
     - 320 transients, 203 s
     - 310 transients, 213 s
     - 63 transients, 43 s
   * - pulse
     - 9
     - 241 transients, 169 s
     - 235 transients, 158 s
     - 48 transients, 38 s

Seconds are those of the ngspice sessions, all on commit 245b13c: the wide hd jobs in its
``make samples``, the wide hdll jobs run again with the committed values ignored, and the runs
from committed values in ``make check-constraints``, which ran them one after another after
the sample was written. Every point held its bracket at once (three trials: three transients,
five or six for a pulse point with its two cases, seven for a recovery or removal point with
its three) and wrote its committed value again. On commit 6b6ff5d, with the fail end exactly
0.5 ps below v, one point (recovery at 0.01 ns on both axes) passed at its fail end and moved
by 0.25 ps, because near a shallow limit the delay varies by about 0.1 ps with the placement
of the time points. In ``make check-constraints`` on commit 245b13c, recovery at 0.5 ns on
both axes in hd gave a delay of 0.2739 ns at its written value and 0.2742 ns 1.1 ps short of
it, against a limit of 0.2739 ns, so the check's step is only a few times that variation there.
The hd recovery row of ``decks/histories.list`` is as close: 0.1792 ns at the written value
against a limit of 0.1792 ns, and 0.1800 ns 1.5 ps short.

``make check-constraints`` simulates again, for each flip-flop of the written library, the
middle point (0.5 ns on each axis) of every table. The written value must pass in every case,
and a value 2 % or 1 ps short of it, whichever is larger, must fail in at least one. Each
figure is printed, and a failure names the constraint, the point and both values. A written
value twice too large or a setup table written as hold is caught there.

The same target then holds recovery and removal to their written values from the histories of
``decks/histories.list``, given edge by edge, with a deck of their own (``decks/history.sp``,
``lib/twinpin/history.tcl``) that shares no stimulus code with the search. A row names the
cell, the kind, the table point, the preamble edges and their width, the time of the clock
edge and how long Q is watched after it. One ngspice session a row runs the written value and
the value 2 % or 1 ps short of it (for recovery first the large margin, whose delay is the
reference), each judged by the search's rules, and the written value must pass and the short
one fail. The preamble must leave CLK low, RESET_B asserted and D high, and end 0.1 ns before
the first event edge, where Q must lie within 10 % of VDD of its cleared level; a row that
breaks one of these, names a pin that is not the clock, data or clear, or a point the library
does not hold fails with its line.

.. list-table:: Rows of ``decks/histories.list``, at 0.01 ns on both axes with 20 ps preamble edges
   :header-rows: 1

   * - Row
     - Kind
     - Preamble
     - Clock edge, watch
   * - running_reset
     - removal
     - RESET_B released at 0.3 ns, D rises at 2.2 ns with CLK low, RESET_B asserted at 2.4 ns
     - 6.0 ns, 6 ns
   * - clock_under_reset
     - recovery
     - D high, CLK pulse from 1.0 to 1.6 ns under RESET_B
     - 6.0 ns, 6 ns

On the libraries of commit 6b52f80, which searched from the long reset only, both rows failed
in hd: written removal 0.1714 ns let Q rise to 1.800 V, and at written recovery -0.0948 ns Q
rose 0.1977 ns after CLK against a limit of 0.1792 ns.

Liberty
-------

A library is held as a tree of groups. A group is a Tcl dictionary of its type, its name
arguments and an ordered list of items, each a simple attribute, a complex attribute or a
child group. Values keep the text they were read with, quotes and escapes included, and
comments are dropped. A value or argument of several words is kept with single spaces.

Reading is split between the extension and Tcl. The lexer (``src/liberty_lexer.cpp``) makes
one pass over the text and returns the tokens, one kind character a token and the line of each
token. It drops comments and line continuations, also a continuation inside a quoted string.
The kinds are the punctuation character itself, ``n`` for a number or a quoted list of numbers,
``q`` for another quoted string and ``w`` for any other word. A slash stays inside a word when
a word character other than ``*`` follows it, so ``1/2`` is one word. The lexer also cuts the
string of kinds at every semicolon and brace. The grammar is Tcl. It takes a piece of the usual
shape as one statement, and sends a piece of any other shape through a general path that
accepts a missing semicolon, a value of several words and an argument of several words. The
arguments of ``values`` and ``index_1`` to ``index_3`` must be number lists. Every error names
the file and line, and a group left open names the line where it starts. A ``.gz`` file is
decompressed in memory.

The lexer takes any byte other than blanks, punctuation, quotes, slash and backslash as a word
character, so the grammar requires a group or attribute name to consist of letters, digits and
underscores. Stray bytes before ``library`` are therefore a parse error and not a group of
another type, and an unprintable byte is shown as ``\x00`` in the message. A brace too many or
too few is found only where its group or the file ends, so when the braces do not balance the
message adds the first line where indentation and nesting disagree. A statement must be
indented past the line that opens its group and as far as the first statement of that group,
and a closing brace as far as the line that opens its group. Lines that continue an earlier
statement, such as the rows of ``values``, are passed over. A dropped closing brace is usually
found on the next line, which is indented as a sibling of the group left open, and an extra
one on its own line.

The lexer moved into the extension after a measurement on the hd tt file (12.8 MB, 562,387
tokens), where the Tcl regular expression took 1.8 s and the comment filter 0.25 s of a 4.0 s
parse, against 0.5 to 0.8 s for OpenSTA's ``read_liberty``. The figures come from timing
``parse_text`` and its two steps on the reader of commit f52147c, and ``read_liberty`` inside
sta, on the 8-core machine of the benchmark.

The writer emits four spaces an indent level, one statement a line, one ``values`` row a line,
and a semicolon after every statement. Every input and output pin of a written cell carries
``max_transition``, the largest slew of the cell's grid, and every output pin carries
``max_capacitance``, the largest load. The header carries ``default_max_transition``, the least
of the pin limits. All three are in the library's units, so OpenSTA's slew and capacitance
checks report a design that leaves the characterised range.

Before a cell file or a merged library is written, every table is checked against its indices.
A table of one axis has one ``values`` row with an entry for each ``index_1`` point. A table of
two axes has a row for each ``index_1`` point and an entry a row for each ``index_2`` point, and
one of three axes has a row for each pair of ``index_1`` and ``index_2`` points. A ``scalar``
table holds one value. An index that the table lacks is taken from its template, and every
index, the template's included, must be strictly increasing. A failure names the file and the
path of the table (``library(x)/cell(c)/pin(Y)/timing()[2]/cell_rise(t)``, where ``[2]`` is the
second timing group of the pin). A failed cell write also names the cell and the record files
it was given.

``twinpin lib compare A B`` walks both trees and prints
the first difference with its path, for example
``library(x)/cell(sky130_fd_sc_hd__inv_8)/pin(A)/rise_capacitance``. Two values are equal when
their text is equal after one pair of quotes is removed, or when both are number lists of one
length whose entries are equal as exact decimals (``0.0100`` equals ``1.0e-2``, while
``0.10000000000000000001`` differs from ``0.1``). Where the groups differ in shape, items are
matched by kind and name to report an item that is only in one file or two items in a
different order. Two groups of one label (two ``timing ()`` groups, say) that swap places are
reported as a value difference. The command exits with 0 when the files are equal, 1 on a
difference and 2 on a file it cannot read or that does not hold exactly one library group.

``twinpin lib merge OUT IN...`` reads each input, which must hold exactly one library group,
checks its tables and joins the cells in input order under the name of ``OUT``. Every header
item must agree with the first input except ``default_max_transition``, of which the least is
kept. Templates are joined by name and must agree where two inputs hold one. A cell in two
inputs, a differing header or template and a bad table fail with the input file named, and an
existing ``OUT`` is left as it was.

Round trip
----------

``make check-roundtrip`` takes the shipped hd tt file and the hdll tt ``.lib.gz``. Each is
parsed, written to ``build/roundtrip/``, parsed again and compared. A token count then compares
the original text with the written one. It uses a Tcl regular expression of its own rather
than the lexer, so that a token which the parser loses on first reading, and which both trees
therefore lack, is still seen. Comments, spacing, line continuations, order and semicolons
are left out of the count. Semicolons are left out because Liberty allows them to be omitted
after a complex attribute or a closing brace and the writer always writes them.

OpenSTA then reads the original and the written file in two runs of ``sta/arcs.tcl``, which
differ only in the Liberty path. A warning, an error or any line that the reader does not
know fails. The netlist holds one instance of each sampled cell with every pin on a port of its
own, and each sampled arc is reported by ``report_dcalc -digits 10`` at five points, hold arcs
with ``-min`` and every other arc with ``-max``. Every sampled arc must give its OpenSTA arc
type at every point, with a delay and a slew for each edge of a delay arc and a value for a
constraint, so an arc that both files lost fails. Every input pin of a sampled cell is also
placed on a copy of the cell and driven by the first cell in name order with one input and one
output, whose report prints the pin's rise capacitance on the rising edge and its fall
capacitance on the falling edge. The two logs must agree line by line, numbers by value.

Clock pins (the related pins of edge, setup, hold, recovery and removal arcs) take a slew of
their own. Each output is loaded at a place on its own load axis, because the kits' load axes
end anywhere from 21 fF to 5 pF. The points were chosen with a model of OpenSTA's table lookup,
run on the index values of both kits and not kept in the repository, which found every row and
every column read in each of the 6,120 tables (hd) and 8,223 tables (hdll) of the cells that a
netlist can hold. No check in CI repeats that count.

.. list-table::
   :header-rows: 1

   * - Point
     - Data slew
     - Clock slew
     - Load on the output's axis
   * - p1
     - 6.1 ps
     - 81 ps
     - 0.3 into interval 4
   * - p2
     - 37.3 ps
     - 413 ps
     - 1.4 x the last value
   * - p3
     - 171 ps
     - 2230 ps
     - 0.6 x the first value
   * - p4
     - 903 ps
     - 6.8 ps
     - 0.3 into interval 2
   * - p5
     - 2090 ps
     - 15.7 ps
     - 0.3 into interval 6

The sample takes cells in dictionary order of name. Every Liberty timing type maps to one of
fourteen classes (combinational, three-state enable and disable, rising and falling edge,
clear, preset, setup, hold, recovery, removal, non-sequential setup and hold, and minimum
pulse width), the ``_rise`` and ``_fall`` forms to their base class. Types that neither kit
uses (minimum period, skew, nochange and clock tree path) are not sampled, and a type outside
the table stops the check. For each class the cells that have it are cut into four runs of
equal length, and the first cell of each run gives all its arcs of that class. Every 25th
cell and each of the project's own eight cells give all their arcs. Cells with bus or bundle
pins are left out. A class that the library lacks, fewer than 60 arcs or fewer than 20 cells
fail the check.

.. list-table::
   :header-rows: 1

   * - Library
     - Arcs
     - Cells
     - Pin loads
     - Tokens counted
   * - sky130_fd_sc_hd tt
     - 191
     - 50
     - 153
     - 490,013
   * - sky130_fd_sc_hdll tt
     - 133
     - 41
     - 127
     - 579,229

The figures are those printed by ``make check-roundtrip`` at commit f64bf5e. Note that
``report_dcalc`` shows only the table entries around each point, and OpenSTA holds tables in
single precision, so a change below about 1e-7 of a value, in a table entry no point reads or
outside the sampled arcs is seen by the tree comparison alone. The plain ``capacitance`` of a
pin that also has ``rise_capacitance`` and ``fall_capacitance`` is never used by OpenSTA, and
output pin capacitance is not loaded. The shipped files are test input. Their written copies
stay in ``build/`` and are never committed or used as product output.

Synthesis
---------

``make check-synth`` maps two small designs onto the written library and proves that each
mapped netlist computes the function of its RTL. The combinational design
(``synth/adder_mux.v``) is a 4-bit adder with carry in and carry out beside four 2-to-1
multiplexers, 9 output bits in all. The sequential design is a counter with three-state
outputs, described below. Yosys runs ``synth/synth.ys`` with ``-q`` and writes its log, script
and mapped netlist to ``build/synth/KIT/CORNER/adder_mux/``. The script reads the library with ``read_liberty -lib``, runs
``synth -flatten``, maps with ``abc -liberty`` and then runs ``check -assert`` and
``stat -liberty``. The mapped netlist is read back after ``read_liberty`` without ``-lib``,
which gives every cell its Liberty function, and is flattened. ``equiv_make``,
``equiv_simple`` and ``equiv_status -assert`` then compare it with the RTL.

The log is read strictly. The check fails on an error or warning line of Yosys, located or
not, on an ABC warning other than the note that the network is combinational, on a log that
ends before the
end of its script, and on a missing or unreadable section. It also fails on a problem found by
``check -assert``, on a netlist without cells, and on any cell that is not a cell of the
written library, internal ``$_`` cells included. The number of ``$equiv`` cells must equal
the number of output bits of the RTL, counted after ``splitnets -ports``, so an output that
was never compared fails as well. Every one of them must be proven. The cells used are printed
with their counts, together with the equivalence result.

ABC maps only onto a library of three cell classes or more. The check-paths test library of
inv_8 and xnor2_1 stops it with "Library with only 2 cell classes cannot be used.", and so does
the tiny test library of ``tests/cases/synth`` without its nand2 or without its buffer. The
library of this check therefore holds nand2_1 and buf_1 as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
   * - sky130_fd_sc_hd__inv_8
     - 8
   * - sky130_fd_sc_hd__nand2_1
     - 24
   * - sky130_fd_sc_hd__xnor2_1
     - 12
   * - sky130_fd_sc_hd__buf_1
     - 0

The mapping above came from ``make check-synth CELLS="inv_8 xnor2_1 nand2_1 buf_1"`` at commit
915ea31, which proved all 9 output bits in 0.6 s with the library up to date. The buffer is
needed for ABC to accept the library and is not placed in this design.

Yosys keeps the ABC form of a Liberty file under ``TMPDIR`` and finds it again by its path and
a modification time in whole seconds. A library rewritten within one second of that copy would
be mapped from the old one, so each run is given an empty ``TMPDIR`` in its run folder.

Counter
~~~~~~~

The sequential design (``synth/counter.v``) is a 4-bit counter with an asynchronous active-low
reset and a three-state output enable.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clock``
     - input
     - the counter steps on the rising edge
   * - ``reset_n``
     - input
     - clears the counter while low, without a clock edge
   * - ``enable``
     - input
     - drives ``count`` while high, leaves it floating while low
   * - ``count[3:0]``
     - three-state output
     - the counter value

The counter needs einvp_1 and dfrtp_1, and the written library must hold both. When either is
missing, the check names it and fails after the combinational design has been mapped and
proven.

Yosys runs ``synth/counter.ys`` in ``build/synth/KIT/CORNER/counter/``. After ``proc``,
``tribuf`` turns the multiplexer onto ``'z`` into three-state buffers, which ``synth -flatten``
leaves as ``$_TBUF_`` cells. einvp_1 drives the inverse of A while TE is high
(``three_state : "(TE')"``), so the techmap of ``synth/tristate.v`` replaces every ``$_TBUF_``
with an inverter followed by einvp_1. The inverter is the smallest cell of the library whose
one output is the inverse of its one input, which is inv_8 in the written library.
``dfflibmap -liberty`` maps the flip-flops, and ``abc -liberty``, ``check -assert`` and
``stat -liberty`` follow as for the combinational design. The check fails unless dfrtp_1 and
einvp_1 are both placed, and on any cell outside the library. A ``$_TBUF_`` or flip-flop left
unmapped is also refused by Yosys when the netlist is read back for the proof.

``check -assert`` does not see the function of the netlist, and a map of ``$_TBUF_`` onto
einvp_1 alone would drive the inverted count without any message. The function is therefore
proven with ``sat``. The RTL and the mapped netlist are read again, the netlist after
``read_liberty`` without ``-lib``, which turns the ``three_state`` attribute of einvp_1 into a
``$tribuf`` and the ``ff`` group of dfrtp_1 into a flip-flop with asynchronous clear. The SAT
solver has no high impedance, so the techmap of ``synth/floating.v`` gives every disabled buffer
a constant in both designs. ``clk2fflogic`` then replaces every flip-flop by logic sampled once
a step, with the clock and the reset as ordinary inputs. ``miter -equiv`` joins the two designs,
and ``sat -seq 40`` proves that their outputs are equal in every step. This is done twice, once
with high impedance read as 0 and once as 1. An output that is driven in one design and floating
in the other differs in one of the two proofs whatever value it drives, so together they compare
the enable of every output as well as its value while driven.

.. list-table::
   :header-rows: 1

   * - Input or state
     - In the proof
   * - steps
     - 40
   * - ``clock``
     - free in every step, with no rising edge in step 1 because ``clk2fflogic`` starts its
       sample of the clock high, so up to 20 rising edges, which take the counter through all
       16 values and back to 0
   * - ``reset_n``
     - low in step 1 and free after it, so it is asserted and released between clock edges as
       well as with them
   * - ``enable``
     - free in every step, so both levels and every change between them are covered
   * - register contents before step 1
     - free and unrelated in the two designs
   * - high impedance
     - read as 0 in one proof and as 1 in the other

The proof is bounded, and a difference that first appears after step 40 is not covered. The
cells are taken as their Liberty functions state them, so the proof compares the mapping with
the library. Whether those functions agree with the transistors is checked by signoff. Each
proof must reach step 40 and end with "SAT proof finished - no model found: SUCCESS!". A proof
that finds a model fails the check with the first step in which the outputs differ, the inputs
of that step and the outputs of both designs. The one-to-one map of
``tests/cases/synth/one_to_one.v`` fails in this way::

    the netlist differs from the RTL with high impedance read as 0, at step 1 with clock 0,
    enable 1, reset_n 0: count 0000 in the RTL and 1111 in the netlist

``read_verilog`` warns that Yosys has only limited support for tri-state logic for every
``'z`` of the RTL. This warning is accepted, because the proof models the buffers itself, and
every other warning fails the check as above.

The written libraries do not hold einvp_1 and dfrtp_1 yet. The mapping below was therefore made
on the kit's own Liberty, cut to the six written cells with einvp_1 and dfrtp_1, read in place
and kept in ``build/tests/`` by the tests ``synth-counter-kit-*`` of ``tests/synth.test`` at
commit 12bb983. Both kits give the same mapping, and both proofs passed. Mapping and proving
took 5.5 s for hd and 7.4 s for hdll on one core.

.. list-table::
   :header-rows: 1

   * - Cell
     - hd
     - hdll
   * - dfrtp_1
     - 4
     - 4
   * - einvp_1
     - 4
     - 4
   * - inv_8
     - 6
     - 6
   * - nand2_1
     - 2
     - 2
   * - xnor2_1
     - 3
     - 3
   * - total
     - 19
     - 19

Four of the six inverters stand before the einvp_1 drivers, and the other two are placed by ABC
in the next-state logic.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Made by
   * - OpenSTA and Yosys read the library, functions, senses, tables on and between grid points,
       pin capacitance, kit median
     - signoff's own
     - ``signoff run signoff/twinpin_hd.toml``
   * - median pin capacitance error against the kit, each attribute
     - 25 %
     - ``make check-capacitance``
   * - constant-current figure of hd inv_8 A (else the library's first pin) against the written
       rise and fall
     - 5 %
     - ``make check-capacitance``
   * - worst delay and transition error one third into intervals the refinement never checked
     - 5 % or 2 ps
     - ``make check-unseen``
   * - whole paths, late and early, timed along their own arcs in the written tables at the net loads
       of OpenSTA's report, against transistor-level ngspice in the slowest and the fastest side
       states
     - 10 %
     - ``make check-paths``
   * - a 4-bit adder and a multiplexer bank mapped by Yosys and ABC onto the written library,
       equivalence of the mapped netlist with the RTL
     - written cells only, every output bit proven
     - ``make check-synth``
   * - a 4-bit counter with asynchronous reset and three-state outputs mapped onto the written
       library, its outputs against the RTL with high impedance read as 0 and as 1
     - written cells only, einvp_1 and dfrtp_1 placed, equal in 40 steps from reset
     - ``make check-synth``
   * - parse, write and parse again of the shipped hd and hdll tt files, token count, OpenSTA
       reads the written copies, arc sample in OpenSTA
     - equal trees, equal counts, no warning, equal values
     - ``make check-roundtrip``
   * - each flip-flop constraint table at its middle point, at the written value and 2 % or 1 ps
       short of it
     - the written value passes, the short one fails
     - ``make check-constraints``
   * - every element of both models of the spiral-inductor paper's Table I, from one ngspice run
     - 2 %
     - ``make check-fit``
   * - admittance of every state of a fitted pin at the frequencies held out of its fit
     - 5 %
     - ``make check-admittance``
   * - AC charge of each held state against the settled held figure; Miller part against the
       settled switching figure less the held AC charge
     - 0.2 fF or 3 %, the Miller part also of the same sign
     - ``make check-admittance``

The unseen points are drawn with a fixed seed: the last interval of each axis and six drawn
table cells, each point one third into its intervals on both axes. Each of the four tables of an
arc takes its points from its own index_1 and index_2, and the arc is simulated at the union of
those points. The enable and disable arcs of a three-state cell are checked in the same way, each
against its own job. On the einvp_1 libraries of commit 370dc91 the worst of 96 figures was 54 %
of the bound in hd (the enable arc's cell_fall at 1.217 ns and 5.78 fF) and 31 % in hdll
(``make check-unseen CELLS=einvp_1`` of each kit). A clear arc has only its falling tables and is checked on those two. On the
seven-cell libraries of commit 1f9bc26 the 48 figures of dfrtp_1 came within 50 % of the bound
on hd and 46 % on hdll, the worst of each on the clear arc's cell_fall at a RESET_B slew of
0.934 ns (484.7 ps in the table against 497.0 ps in ngspice on hd).

The path check builds one path a cell (three at least) of three to six stages, so that every
cell of the library is timed in a path, and adds the paths named in ``sta/paths.list``. Each path
is timed late and early, with ``-path_delay max`` and ``-path_delay min``. The side inputs of
every stage are left free, so that OpenSTA chooses among the ``when`` groups itself, and their
own arcs are disabled with ``set_disable_timing``, because a side port's arrival would otherwise
set the slew at the stage output. The edge at every stage output is named (``-rise_through``,
``-fall_through``), which picks the sense of a stage that can switch both ways.

OpenSTA times each path first, and its stage report gives the input slew, the load and the
output edge of every stage. An OpenSTA run of the check that passes 120 s fails it, by name. Of
the scripts that ``make check-paths`` of hdll wrote on commit c19f96f, each timed alone, the
longest took 0.21 s (the kit's library on buf_nand_fanout). Each stage delay must equal, within 0.5 %, the largest table of its
sense at those conditions for a late path and the least for an early one. The figure held to the
bound is the path timed along its own arcs in the same tables: each stage takes, of the groups of
its sense, the one of the largest delay for a late path and of the least for an early one, at
the transition that the previous stage's group gave (the input slew for the first stage), on
the net loads of OpenSTA's report, and passes that group's own transition on. OpenSTA's own
arrival is reported beside it and is not held to the bound. OpenSTA merges the slew at a stage
output apart from the delay, over every group and both input edges of the arcs into the output
(the largest late, the least early), whatever arc the arrival came through, so its early
arrival can lie more than 10 % early where a stage has arcs of both senses into one output
edge. On hdll path2 (inv_8, mux2i_1 A0, nand2_1 A, xnor2_1 A with B low, a2bb2oi_1 A1_N) the
early rise at 23.1 ps is 354.23 ps in OpenSTA, -10.43 % against ngspice's 395.49 ps, and
376.74 ps along the path, -4.74 % (``make check-paths`` of hdll on commit c122907). xnor2_1 Y
rises in OpenSTA with the 42.3 ps slew that OpenSTA merges over both senses of A, and along the
path with the 108.4 ps of its own arc (and mux2i_1 Y with 108.4 against 130.5 ps), by the stage
report of a second OpenSTA run of path2 and ``paths::stage_arc`` on the same library. A stage
whose pin has several side vectors of its sense (a2bb2oi_1 A1_N has three, mux2i_1 A0 two) is
simulated alone in each of them at OpenSTA's conditions, and the transistor-level path is run
with every stage in its slowest vector for a late path and its fastest for an early one.

A named path gives its input slews and its stages by short cell name, and its loads: a cell
input on the last net (end), a count of cell inputs on every net between stages (fanout, one
unless given), and a capacitance on the last net (load, 0 unless given). Each load cell is held in one state of its
side inputs, of its pin's switching vectors and the vectors whose side inputs hold its output:
the one whose settled charge for the edge of its net, at the written slew of its capacitance
records, is largest for a late path and least for an early one. hd nand2_1 A is thus held with
B low early (1.42 fF rising, 1.46 fF falling) and with B high late (2.06 fF), by the records of
``make samples`` on commit f865267.
Every state of a path runs in one ngspice session, the side levels set for each run.

.. list-table:: Named paths (``sta/paths.list``)
   :header-rows: 1

   * - Path
     - Stages
     - Loads
     - Input slews
   * - buf_a2bb2oi
     - buf_1 A, a2bb2oi_1 A1_N
     - nand2_1 A
     - 0.05, 0.5 ns
   * - mux_nand_a2bb2oi
     - mux2i_1 A0, nand2_1 A, a2bb2oi_1 A1_N
     - nand2_1 A
     - 0.05 ns
   * - buf_inv_nand
     - buf_1 A, inv_8 A
     - nand2_1 A
     - 0.05, 0.5 ns
   * - chain11
     - buf_1, inv_8, xnor2_1 (negative), a2bb2oi_1, mux2i_1, nand2_1, a2bb2oi_1, mux2i_1,
       xnor2_1 (positive), inv_8, buf_1, each on its first input
     - nand2_1 A on every net between stages, 0.5 fF at the end
     - 0.01 ns
   * - chain9
     - chain11 without its two xnor2_1 stages
     - nand2_1 A on every net between stages, 0.5 fF at the end
     - 0.01 ns
   * - buf_nand_fanout
     - buf_1 A, nand2_1 A
     - 16 nand2_1 A on the buffer's net, nand2_1 A at the end
     - 0.05 ns
   * - buf_mux
     - buf_1 A, mux2i_1 A0
     - nand2_1 A
     - 0.01, 0.05 ns
   * - buf_mux3
     - buf_1 A, three mux2i_1 A0
     - nand2_1 A
     - 0.01, 0.05 ns
   * - buf_mux5
     - buf_1 A, five mux2i_1 A0
     - nand2_1 A
     - 0.01 ns
   * - buf_nand4
     - buf_1 A, four nand2_1 A
     - nand2_1 A
     - 0.01 ns
   * - buf_a2bb2oi_a2
     - buf_1 A, a2bb2oi_1 A2_N
     - nand2_1 A
     - 0.01 ns
   * - buf_mux_fanout
     - buf_1 A, mux2i_1 A0
     - 16 mux2i_1 A0 on the buffer's net, nand2_1 A at the end
     - 0.05 ns

A flip-flop heads a path of its own (``clock0`` for the first), from its clock pin through Q
and three combinational stages, and never stands inside a chain. OpenSTA times it with a clock
on path_in, propagated to the CLK pin, and reports it from the CLK pin through the rising or
falling Q (``-rise_from`` the clock pin and ``-rise_through`` or ``-fall_through`` Q), so the
edge of such a path is that of Q. In ngspice the flip-flop takes the preamble of the state in
which Q makes that edge (D = 1 and IQ = 0 for a rising Q), with the wait of its largest load,
and the path runs from path_in's 50 % point after t0. Its inputs other than the clock are driven
by the preamble and never held by case analysis. Any other cell that no path can pass is printed
by name with the reason, and is not timed.

The bound is 10 % on every row but one class. An early row that comes out fast and that
switches, after the path's input, a pin whose range bottom lies more than 10 % below its written
capacitance for that edge is held to 20 %. OpenSTA computes one load a net for every path
through it, so on an early path it loads such a pin's net with the held bottom also where the
pin switches and draws its switching charge; hdll mux2i_1 A0 rising draws 1.27 fF per volt held
with A1 and S high, against 2.03 fF or more when it switches (records of ``make lib`` on commit
411cb13). A slow row of the class, and every other row, stays at 10 %. The measured reason is the
kit's own tt library, timed along the same paths in the same way: it misses 10 % on every early
row of buf_mux, buf_mux3, buf_mux5, buf_nand4 and buf_a2bb2oi_a2, by +20.8 to +71.5 % in hd and
+20.3 to +38.4 % in hdll, and on 29 of the 29 rows of the class in hd and 28 of 30 in hdll, all of
them slow (``make check-paths`` of each kit on commit ff608c8).

.. list-table:: Path check against ngspice (``make check-paths`` of hd on commit f5e40a5 and of hdll on c19f96f, which changes documents alone; every row is in ``reports/paths_KIT_tt.md``)
   :header-rows: 1

   * - Kit
     - Late rows along the path, least and largest
     - Early rows along the path, least and largest
     - OpenSTA's arrival, least and largest, not held to the bound
   * - hd
     - -3.13 % (buf_mux_fanout), +8.41 % (buf_inv_nand)
     - -19.64 % (buf_mux5, class), +4.48 % (buf_mux_fanout)
     - -21.74 % (buf_mux5 early), +8.51 % (path3 late)
   * - hdll, without mux2i_1
     - -6.22 % (buf_nand_fanout), +8.43 % (buf_inv_nand)
     - -10.89 % (buf_nand4, class), +0.44 % (buf_nand_fanout)
     - -10.89 % (buf_nand4 early), +8.43 % (buf_inv_nand late)

Early rows outside the class lie within -4.01 % and +4.48 % in hd and within -3.97 % and +0.44 %
in hdll. With mux2i_1 in the hdll library, buf_mux5 came out at -20.83 % early and rising at
0.01 ns, past the class bound, and buf_mux_fanout at +2.55 % (``make check-paths`` of hdll on
commit ff608c8). hdll mux2i_1 is therefore left out of the hdll library (LEFT_OUT in the
Makefile) and stands in signoff/pending with that error. It is still simulated and compared with
its sample, and on hdll the named paths through it (mux_nand_a2bb2oi, chain11, chain9, buf_mux,
buf_mux3, buf_mux5 and buf_mux_fanout) are printed and not timed. Each mux2i_1 A0 stage
that a chain adds is timed about 23 % fast in hd and 25 % fast in hdll, from five to nine stages
(``make check-paths`` of each kit on the libraries of commit 411cb13, with a nine-stage chain added
to the list), so longer chains lie further past 20 % in both kits. No bottom serves both kinds of pin: a bottom high enough to time a mux2i_1 A0 stage
within 20 % times buf_mux_fanout, a buf_1 net with 16 held mux2i_1 A0 loads, more than 10 % slow
early, where a slow error hides a hold violation (the same runs on copies of those libraries with
every bottom moved part of the way to the pin's least switching figure). The bottom therefore stays the least figure
over the pin's states, and this miss stays open. hd mux2i_1 stays in the hd library, because
its named chain of five stages holds 20 %; a chain of six or more, which ``sta/paths.list`` does
not name, would lie past it in hd too, by the figure of each added stage above.

No check compares a range end with a second measurement of the same charge; buf_nand_fanout and
buf_mux_fanout compare the timing on them with ngspice. chain11 passes xnor2_1 in both senses and
is timed in hd; on hdll it passes mux2i_1 and is not timed.

A cell that cannot carry a path is left out and printed with the reason, for example a cell
with an ff group or one whose first input never switches its output. A three-state cell is
timed with its driver on, so an einvp_1 stage is driven through A with TE high in ngspice. A cell with
a capacitance written on its output is nevertheless left out, because OpenSTA adds that
capacitance to the load of the output's own arcs, while the tables were simulated with it
inside the cell. einvp_1 carries its driver-off capacitance on Z, so it is left out. Its three
paths of the einvp_1 library of commit 370dc91 came out +26 to +52 % slow in OpenSTA against
ngspice, and +3 to +9 % with the capacitance of Z removed from a copy of the library.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test
bug. ``signoff run`` applies it to a copy of the project and its build, rebuilds with
``make -j lib`` where the patch touches the characterisation, and expects the named check to
fail on a value.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch touches
     - Caught by
   * - rise and fall capacitance swapped
     - the record-to-Liberty writer
     - ``make check-capacitance`` (inv_8 A rise against the constant-current figure)
   * - capacitance in pF under an fF header
     - the header writer
     - signoff arcs (pin capacitance)
   * - input transistor length doubled (xnor2_1 X3, 0.15 um to 0.30 um)
     - the netlist stage
     - signoff arcs (delay against the kit netlist)
   * - last digit of the first values row raised by one
     - the Liberty writer
     - ``make check-roundtrip`` (tree comparison)
   * - every area attribute left out
     - the Liberty writer
     - ``make check-roundtrip`` (tree comparison)
   * - first two pin groups of every cell swapped
     - the Liberty writer
     - ``make check-roundtrip`` (tree comparison)
   * - a copy of the last cell added
     - the Liberty writer
     - ``make check-roundtrip`` (tree comparison)
   * - every define statement dropped on reading
     - the Liberty grammar
     - ``make check-roundtrip`` (token count)
   * - the rows of every values table sorted in decreasing order on reading
     - the Liberty grammar
     - ``make check-roundtrip`` (OpenSTA arc sample)
   * - the fit's orders cut to the bare C
     - the order list of the fit
     - ``make check-fit`` (no order meets the held-out bound, so no loop or shunt section is
       recovered)
   * - the Miller part of the capacitance summary taken as held less switching
     - the Miller computation
     - ``make -j check-admittance`` (hd inv_8 A, whose Miller parts are 2.5 and 2.8 fF, against
       the AC figure); the patch reaches the code of the capacitance and admittance stages, so
       their jobs run again first

Rules for parts not built yet
-----------------------------

When committed Liberty samples are introduced for cells that CI does not re-simulate, the
fresh capacitance records of every cell are still written into its per-cell file before the
merge, and a committed sample whose figure differs from the fresh one by more than 1 % fails.
