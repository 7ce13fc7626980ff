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
     - ``sky130_fd_sc_hd.spice``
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

Pin capacitance
---------------

The pin is ramped with the output loaded by the cell's fourth index_2 value. The current of the
ramp source is integrated and divided by the swing over two windows:

.. list-table::
   :header-rows: 1

   * - Window
     - From
     - To
     - Used for
   * - ramp
     - ramp start
     - ramp end
     - rise and fall figures, ranges
   * - settled
     - ramp start
     - the pin current stays below 1e-3 of its peak
     - Miller part

Each side vector of the other inputs is either switching (the pin changes the output) or held.
Where no side vector holds the output, as on inv_8 and xnor2_1, the output is held by an ideal
source at its starting level through 1 ohm, and the report names that method.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - rise_capacitance, fall_capacitance
     - largest switching figure, ramp window, at the cell's fourth index_1 slew
   * - capacitance
     - mean of rise and fall
   * - rise_capacitance_range, fall_capacitance_range
     - least and largest ramp-window figure over every slew and every side vector
   * - Miller part (report only)
     - settled switching figure less settled held figure, same side vector and slew

Note that OpenSTA takes the top of a range for a maximum delay, so a stage driving such a pin
sees the largest figure of the range rather than the written rise or fall figure.

The second simulation drives hd inv_8 A with a constant current I = C_mean x VDD / T_ramp
after the pin is released from its start level. Its figure is I times the time the pin takes
to reach the far rail, divided by VDD, which is the quantity the ramp-window figure measures.
The figure between the slew thresholds is reported beside it and not compared, because on an
inverting pin the Miller charge falls mostly inside that window. On inv_8 A the 20 to 80 %
figure was 18.06 fF on the rising edge against 16.43 fF by charge
(``reports/capacitance_sky130_fd_sc_hd_tt.md``, made by ``make check-capacitance`` at commit
483abde).

Delay tables
------------

Every input of a combinational cell is swept for each side vector that lets it switch the
output. The delay runs from the input's 50 % point to the output's 50 % point, and the
transition between the slew thresholds is divided by the derate. An arc carries, at every grid
point, the figures of the side vector with the largest delay that has the arc's sense. A timing
job is split into parts of three slew rows, each its own ngspice session.

Grids are refined by ``make grid`` and committed in ``grids/``. Starting from the kit's grid,
every interval midpoint on the grid lines and every table-cell centre is simulated and compared
with the bilinear estimate against the bound of 5 % or 2 ps, whichever is larger. On each axis
the one interval with the largest miss at or above 80 % of the bound gets its midpoint. A centre
counts for the axis whose one-axis estimate misses more. Refinement stops when nothing reaches
80 %, or when both axes hold 12 points, and the grid file records the worst remaining miss.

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

The figures are those written by ``make grid`` into the committed grid files.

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
   * - constant-current figure of hd inv_8 A against the written rise and fall
     - 5 %
     - ``make check-capacitance``
   * - worst delay and transition error one third into intervals the refinement never checked
     - 5 % or 2 ps
     - ``make check-unseen``
   * - whole paths timed by OpenSTA against transistor-level ngspice
     - 10 %
     - ``make check-paths``

The unseen points are drawn with a fixed seed: the last interval of each axis and six drawn
table cells, each point one third into its intervals on both axes.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test
bug. ``signoff run`` applies it to a copy of the project and its build, rebuilds with
``make -j lib`` and expects the named check to fail on a value.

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

The Miller sign and fit order faults need the admittance fit and stand in ``signoff/pending``.

Rules for parts not built yet
-----------------------------

The Liberty round trip of the shipped files will also count every token of the original and
the written text, ignoring only comments, spacing, line continuations and order, and any
difference in the counts fails. Comparing the parser's first tree with its second cannot see
what the parser drops on first reading.

When committed Liberty samples are introduced for cells that CI does not re-simulate, the
fresh capacitance records of every cell are still written into its per-cell file before the
merge, and a committed sample whose figure differs from the fresh one by more than 1 % fails.
