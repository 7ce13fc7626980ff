Design review
=============

The plan was read by reviewers who had only the request and the plan, and who worked concrete
cases through it. Each finding below held for the plan. The last three came from a second
reading of the plan. The table gives the failing case, its severity, the fix, and the test or
run that covers it. A row whose part is not built yet names its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The hdll header sets slew_derate_from_library to 0.75. Ramping a table slew s over
       s / 0.6 drives hdll inputs a third too slowly, and hdll delays miss 5 %.
     - high
     - A table slew s is ramped rail to rail over s x derate / (upper - lower), and a measured
       transition is written as t(upper - lower) / derate.
     - ``tests/deck.test`` deck-ramp-1 to deck-ramp-3 (10 ps on hd gives 16.67 ps, 1.5 ns on
       hdll gives 1.875 ns); signoff arcs on hdll once built (``twinpin:hdll``)
   * - Every hdll CDL device carries mult=1, and the sign-off netlist keeps m, mult, sa, sb and
       sd, so a conversion that refuses or drops them builds nothing or other devices.
     - high
     - Keep w, l, m, mult, sa, sb and sd as written, drop topography, area and perim, refuse
       anything else.
     - not built (``twinpin:hdll``)
   * - The paper self-check as first planned fits with a wrong sign, loses the 1e-19 remainder
       in the SVD and reads R_dc at the lowest point (M2 off by 85 %).
     - high
     - Fit (Z - R_dc - jwL_dc) / w^2 scaled to unit magnitude, R_dc and L_dc from w^2 fits over
       the lowest decade, sweep 1 MHz to 100 GHz.
     - ``make check-fit`` in CI, every element of both models within 2 % (the largest error
       +0.10 %, double-loop Rs2, in ``.ci/run`` on commit 7f114a4); ``tests/selfcheck.test``
   * - dfrtp_1 RESET_B rising and einvp_1 TE falling have no switching vector, and einvp_1 Z has
       no rule, so required attributes would be missing.
     - high
     - Take the largest held figure where no switching vector exists and name the method; Z
       from TE-low runs at both A levels; the writer refuses an empty set.
     - the writer already refuses an empty set (``tests/capacitance.test``
       capacitance-summary-6); the cells are not built (their ``present`` rows)
   * - A pF value under an fF header, planted in the header writer, would only reach rebuilt
       cells, so the merge stops and the fault crashes instead of failing on value.
     - high
     - Every per-cell file is written by the current writer in every build.
     - ``[[fault]] pf_under_ff`` in ``signoff/twinpin_hd.toml`` (fails signoff arcs)
   * - The CI budget counted about 3,000 transients where the plan's rules need about 5,000, and
       new sessions for bisection steps add 88 core minutes.
     - high
     - Loops and stop-time extensions run inside one ngspice session; decks save only the
       vectors read; CI sweeps committed grids without refinement.
     - ``make bench``; ``.ci/run`` prints the wall time of each step
   * - CharLib was budgeted at 10 core minutes against a measured 80 s a point.
     - high
     - One make job a cell, limited by a count of points, measured first.
     - not built (``twinpin:peer``)
   * - Integrating only over the ramp cuts off Miller charge at fast slews (inv_8 fall at 10 ps
       gives a negative Miller part on an inverting pin).
     - medium
     - Rise, fall and ranges come from the ramp window; the Miller part from the settled window.
     - ``tests/capacitance.test`` capacitance-measure-1 and capacitance-summary-4; the Miller
       column of ``reports/capacitance_sky130_fd_sc_hd_tt.md``
   * - Rise and fall differ only through the window and the load, so on an unloaded pin a swap
       of 0.7 % cannot be seen by a 3 % check.
     - medium
     - The switching load is the cell's fourth index_2 value; the swap is planted on hd inv_8 A
       (8.7 % apart); a constant-current second simulation at the same load is held to 5 %.
     - ``[[fault]] swap_rise_fall`` (fails ``make check-capacitance``)
   * - ``scale --unit capacitance ff`` leaves internal_power in pJ, which OpenSTA then reads as
       fJ, and both planned proofs pass.
     - medium
     - Rescale internal_power by the change of C x V^2 and add an OpenSTA power figure.
     - not built (``twinpin:edit``)
   * - Yosys cannot map a design onto the six requested cells, because ABC needs a two-input
       NAND and a buffer.
     - high
     - Each written library also carries nand2_1 and buf_1.
     - ``make check-synth`` maps an adder and a multiplexer bank onto the written hd library
       (36 cells of inv_8, mux2i_1, nand2_1 and xnor2_1 in ``.ci/run`` on commit 3872ea8).
       Flip-flops and hdll wait on ``twinpin:synth``.
   * - The round trip compares the parser's first tree with its second, so anything the parser
       drops on first reading (a repeated complex attribute, an unknown statement) is never
       seen.
     - high
     - A separate count of every token of the original and the written text, with a regular
       expression of its own rather than the lexer, comments, spacing, continuations, order and
       semicolons aside, and any difference fails.
     - ``tests/roundtrip.test`` roundtrip-tokens-1 to roundtrip-tokens-4; ``[[fault]]
       parser_drops_define`` (fails ``make check-roundtrip`` on a token count)
   * - Cells taken from committed samples keep old capacitances when the charge method changes,
       and no check compares them with fresh records.
     - high
     - Every per-cell file is written from the fresh records of the same build; no cell is
       taken from a committed sample now. When samples are added, a sample that differs from
       fresh records by more than 1 % fails.
     - ``make lib`` (the jobs file writes every cell from its records)
   * - Refinement checked only interval midpoints on grid lines, where one axis is
       interpolated, while the error of both axes adds in the middle of a table cell.
     - high
     - Cell centres are checked too, and a centre that reaches 80 % of the bound splits the
       axis whose one-axis estimate misses more. On hd inv_8 the first refinement pass found
       its worst miss (342 % of the bound) at a centre.
     - ``tests/grid.test`` grid-checks-1 and grid-errors-1; ``make grid`` logs in ``grids/``
   * - The constant-current second simulation, measured between the slew thresholds, gave
       18.06 fF on hd inv_8 A rising against 16.43 fF by charge (-9.0 %), because the Miller
       charge falls mostly inside the 20 to 80 % window, so the check failed with no fault
       (``make check-capacitance``; both figures stand in the capacitance report).
     - high
     - The compared figure is the charge a constant current delivers until the pin reaches
       the far rail, over the swing (16.43 fF rise, 15.57 fF fall). The 20 to 80 % figure is
       reported and not compared.
     - ``make check-capacitance``; ``[[fault]] swap_rise_fall`` (-8.4 % on rise when swapped)
   * - OpenSTA loads a net with the top of the pin's rise or fall capacitance range for a
       maximum delay. The range spans slow slews and held states, so the xnor2_1 output that
       drives inv_8 A is loaded with 16.44 fF where the written fall_capacitance is 15.05 fF,
       and whole paths come out up to +8.3 % slow (``make check-paths`` in the CI run of
       commit 1ca288e, its OpenSTA log and report).
     - medium
     - None yet. The range is the least and largest figure by its definition, and the path
       error stays inside the 10 % bound with 1.7 % to spare.
     - ``make check-paths`` (worst path +8.29 %)

Review of the changed plan
--------------------------

The changes above (the whole-swing constant-current figure, the one-interval-an-axis
refinement with its 12-point stop, and NLDM jobs split into parts of three slew rows) were read
by a reviewer who had only the request and the changed plan, and who reran the inv_8 and
xnor2_1 cases in ngspice. The figures were reproduced (rise 16.44 fF against 16.45 fF by charge,
fall 15.59 fF against 15.08 fF; inv_8 refined to 12 x 12 with a worst miss of 95 %, and 1932
further off-grid points none above the bound).

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A drive current taken from a capacitance written in the wrong unit would need a stop
       time of 200 ns, so the check would fail on a simulator error instead of on value.
     - low
     - None needed. The current comes from the records, in farads, never from the written
       library, and the stop time is a count of doublings of 1.5 ramp times.
     - ``[[fault]] pf_under_ff`` fails signoff arcs on value
   * - With one axis full and no miss on the other, no point can be added and the plan named
       no stop for it.
     - low
     - Refinement stops after any iteration that can add no point, records the worst miss and
       fails above 100 % of the bound. The log line now says why it stopped.
     - ``lib/twinpin/grid.tcl``; ``make grid``

Review of the Liberty reader and round trip
-------------------------------------------

Moving the lexer into the extension, the token count and the OpenSTA arc sample changed the
plan, so the changed Liberty part was read by a reviewer who had only the request and that
part of the plan. The reviewer ran each case in OpenSTA 3.1.0 and tclsh on the shipped tt
files and on small libraries of its own.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sampled arc that OpenSTA prints nothing for (a hold arc without ``-min``, or an arc
       both files lost) leaves two empty reports, which compare equal.
     - high
     - Hold arcs are reported with ``-min``, and every sampled arc must give the lines of its
       class in both logs, else the check fails.
     - ``tests/arcs.test``, a hold arc run with ``-max`` and an arc that both files lack, each in a
       real OpenSTA run
   * - In hdll the bare three_state_enable and three_state_disable types occur only on muxb
       cells, which are left out for their bus pins, and einvp_1 uses the ``_rise`` and
       ``_fall`` forms.
     - medium
     - The class table maps every ``_rise`` and ``_fall`` form to its base class, and the
       project's own cells are always sampled.
     - ``make check-roundtrip`` at commit f64bf5e (hdll: 6 three-state enable and 6 disable
       arcs); ``tests/arcs.test``
       (an own cell sampled that no other rule picks)
   * - Two points at 37.3 ps and 413 ps read rows 2, 3, 5 and 6 of a 7-point axis only, and a
       constraint table only in its corner, with the clock slew equal to the data slew.
     - medium
     - Five points with a slew below the grid and one above it, each load placed on the output's
       own axis (below, above and inside alternate intervals), and clock pins at a slew of
       their own, above 0.5 ns at one point. A lookup model of the kits' index values, not kept
       in the repository, found every row and column read.
     - ``make check-roundtrip``; the point table in ``doc/method.rst``
   * - A grammar fault that moves an input pin's rise_capacitance into the group before it
       passes the tree comparison and the token count, and OpenSTA never prints a pin
       capacitance.
     - medium
     - Every input pin of a sampled cell is loaded on a copy of the cell by a driver, whose
       report prints the pin's rise and fall capacitance, and the two logs are compared.
     - ``tests/arcs.test``, a changed rise_capacitance and a capacitance moved into the
       neighbouring pin group, each naming the cell and pin
   * - Every planted fault is caught before OpenSTA runs, so a broken log comparison would pass
       unseen.
     - medium
     - A parser fault that sorts the rows of every values table keeps both trees and both
       counts equal, and only OpenSTA can see it.
     - ``[[fault]] parser_sorts_rows`` (fails ``make check-roundtrip`` in the OpenSTA step)
   * - Several unnamed groups of one type (``leakage_power ()``) share one key, so a dropped
       one cannot be named.
     - medium
     - Keys carry the occurrence of each name, and a path names it (``leakage_power()[3]``).
     - ``tests/liberty.test`` liberty-compare-11
   * - The decimal rule, read as written, makes 0.5 equal to 5.
     - low
     - The rule keeps the exponent of the first digit, and the manual says so.
     - ``tests/liberty.test`` liberty-compare-12
   * - OpenSTA warns on a leading plus in a table (``"+0.3, 0.4"``) and reads the row wrongly,
       while the lexer took it as a number.
     - low
     - A leading plus is no number, so such a table is refused with its line. Forms that
       OpenSTA reads and the lexer refuses (``"0.3,, 0.4"``, ``"0.1 0.2"``) stay refused, and
       forms that the lexer accepts and OpenSTA refuses (``//`` comments, ``3/2`` as a word)
       stay accepted, because every written file is read by OpenSTA in CI.
     - ``tests/liberty.test`` liberty-lex-2 and liberty-shape-7
   * - A UTF-8 or Latin-1 byte in a comment string is written back as other bytes, and both
       comparisons read through the same decoding, so neither sees it.
     - low
     - Liberty files are read and written as bytes (ISO 8859-1), and a character beyond one
       byte is refused on writing.
     - ``tests/liberty.test`` liberty-bytes-1 and liberty-bytes-2
   * - OpenSTA holds tables in single precision, so a change in the 8th significant digit
       gives the same report.
     - low
     - None in OpenSTA. The manual states the limit, and numeric text is left to the tree
       comparison, which catches the planted digit fault.
     - ``[[fault]] roundtrip_digit``
   * - The benchmark took the best of three runs for Twinpin and one for OpenSTA, and parsed
       the written copy from memory.
     - low
     - Both sides take the best of five, each OpenSTA read in a fresh process, on the same
       input file, and the copy is written to disk and parsed from disk.
     - ``make bench-liberty``

Review of the first landing
---------------------------

The first landing was run as a new user would run it, on bad input and on cells it was not
tuned to. The finds that change the method or the job control are below. The second reading of
the plan had also found that the kit's models draw no gate current (igcmod=0), so the tail
current at the settle limit is the slow relaxation of an internal node, and it proposed judging
settling on charge. That rule was built and run on both cells.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A small pin at a slow ramp can fail the rule of 1e-3 of the peak current although little
       charge is still to come, because the tail decays as about 1/t.
     - medium
     - Not adopted. The charge rule (charge over the last doubling of the tail below 1e-3 of the
       charge so far, four doublings) stopped ``make lib`` on xnor2_1 A and B at the 10 ps slew
       (1.22e-3 and 1.17e-3, and 1.09e-3 after seven doublings), because a 1/t tail adds about
       the same charge in every doubling. The filed nor2_1 A case passed the current rule on
       45057b2 (0.93e-3 of the peak). The current rule stays, and each record keeps its last
       pin current.
     - ``tests/capacitance.test`` capacitance-measure-7 and -8; ``twinpin:settle-charge`` in
       ``signoff/pending``
   * - The maximum step was capped at 1/100 of the stop-time tail, so the tables followed the
       tail. Raising the first tail from 0.2 to 0.3 ns moved xnor2_1 A fall_transition by
       0.68 % and an inv_8 A delay by 0.33 %.
     - medium
     - The step is 1/40 of the input ramp, and a run is repeated at 1/40 of the output
       transition measured by ngspice where that is finer. The path deck sets its step once
       from the ramp and a fixed 5 ps cap. No stop time sets a step.
     - ``tests/timing.test`` timing-tail-1 to timing-tail-3, ``tests/paths.test``
       paths-deck-2; ``tclsh bench/tails.tcl sky130_fd_sc_hd tt 2e-10 3e-10 inv_8 xnor2_1``
   * - A changed cell list, a stopped build or a second build in the same tree left a stale
       library, ngspice sessions that went on writing, or a torn extension and raw files.
     - high
     - The cell list is a file that both the jobs and the merged library depend on. Every make
       holds a lock on ``build/``. A job simulates in a try folder that replaces its run folder
       only after measuring, and ngspice dies with its job.
     - ``tests/make.test`` make-1 to make-4, ``tests/run.test`` run-9 to run-13

Review of the committed samples
-------------------------------

The second reading of the plan worked the CI budget and the committed samples through. Its
findings on the samples are below. The fault of the length finding was already placed on
xnor2_1 A (X3), a single-finger device of a rebuilt cell.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The budget summed to about 59 minutes on 2 cores before its serial steps, so CI would
       pass 60 minutes once every cell's tables were rebuilt.
     - high
     - CI rebuilds the timing of a fixed sample and takes the other cells' tables from their
       committed samples. A count check fails when the CI build's transients pass the budget
       that the README states.
     - ``tests/samples.test`` samples-count-1 and -2; ``make check-count`` in ``.ci/run``;
       the step times in the README
   * - A fault or kit change on a code path that no rebuilt cell takes passes [[rebuilt]] and
       the one-point checks, and a sample written by an older writer keeps its old form.
     - high
     - The rebuilt sample is named by code path in the Makefile (REBUILT). Every sample carries
       a stamp of its netlist text, the kit header, the decks, the stage code and its grid, and
       ``make check-samples`` and the writer fail on a stale stamp, naming the input and
       ``make samples``. Every per-cell file passes through the current writer.
     - ``tests/samples.test`` samples-stamp-1 to -3 (each input changed in turn)
   * - A length fault on a cell whose tables come from a sample is never re-simulated, and an
       own 1 % comparison of samples with fresh capacitance would repeat [[rebuilt]].
     - medium
     - The fault stays on xnor2_1, a rebuilt cell. [[rebuilt]] names every per-cell file, and
       no own comparison is written. Records depend on their own stage's code and on the cell's
       netlist file, which is rewritten only when its text changes, so the fault's build
       re-simulates xnor2_1 alone (18 jobs) and a writer fault re-simulates nothing.
     - ``[[fault]] length_doubled``; ``tests/samples.test`` samples-jobs-2 and
       samples-netlist-1

Findings while widening to six cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The path check took side vectors in turn, so a path held a2bb2oi_1 A1_N with B1 and B2
       low while its table holds the slowest vector, and OpenSTA came out 17.4 % slower than
       ngspice (path4 of ``.ci/run`` on commit 21dc8b8).
     - high
     - Each stage with several side vectors of its sense is simulated alone in each at the slew
       and load OpenSTA gave it, and the path is run with every stage in its slowest.
     - ``tests/paths.test`` paths-slowest-1 and -2, paths-candidates-1; ``make check-paths``
   * - Every pin lies 16 to 31 % below the kit, because the kit's SPICE netlists carry no wiring
       or drain area.
     - medium
     - None in the plain-netlist library. One pin a cell is measured again on the netlist of
       ``signoff extract`` and reported beside the plain and kit figures (inv_8 A 19.117 fF
       rising against the kit's 18.467 fF).
     - ``tests/extracted.test``; ``make check-capacitance``; ``twinpin:extracted``

Findings while building hdll
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The constant-current second simulation takes its current from the same ramp function as
       the capacitance run, so an hdll ramp made without the 0.75 derate would move both alike
       and still pass within 5 %.
     - medium
     - check-capacitance reads the input ramp of the capacitance run behind each compared
       figure from its raw file at the slew thresholds and divides it by the derate. It must
       give back the table slew within 5 %, and a ramp without the derate reads 33 % long.
     - ``tests/second.test`` second-ramp-1 to -6; ``tests/report.test`` second-ramp-1 to -5;
       ``make check-capacitance KIT=sky130_fd_sc_hdll``
   * - Writing the second capacitance report marked it "with uncommitted changes", because
       the first report written in the same run is a tracked file.
     - low
     - The commit line leaves the reports folder out of the status.
     - ``tests/report.test`` revision-1
   * - The hdll CDL also holds resistor and diode cells (conb_1, the diode cells), which ngspice
       cannot take as MOS lines.
     - low
     - The conversion accepts only the five core MOS models of sky130_fd_pr and stops with
       the CDL line named on anything else.
     - ``tests/netlist.test`` netlist-cdl-4 and netlist-case-2 to -4

Review of the three-state and flip-flop work
--------------------------------------------

The changes made while einvp_1 and dfrtp_1 were built (the conversion of narrow hdll devices,
the sign-off netlist of hdll dfrtp_1, the state preamble, the largest transition of a flip-flop
point, the disable transition, einvp_1 in timed paths, the constraint cases and the CI sample)
were read by a reviewer who had only the request, the plan and a list of those changes. Rows
marked "reasoning" rest on the reviewer's reasoning and were not run.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - OpenSTA adds the capacitance written on einvp_1 Z to the load of Z's own arcs, while the
       tables simulate it inside the cell, so a chain of einvp_1 times 26 to 52 % slow against
       ngspice. Leaving the cell out of the path check alone would swap a failing case for one
       that passes.
     - high
     - einvp_1 is left out of both written libraries (LEFT_OUT in the Makefile) and stands in
       signoff/pending with its measured error. It is still built in CI and compared with its
       sample. Taking the load index as the total net load (the external load plus Z's own
       capacitance) is the fix still to be built; the sign-off command simulates the index as
       the external load, so that fix will need a row of its own.
     - ``tests/make.test`` make-2.1; signoff/pending; ``signoff run`` liberty
   * - Nothing independent checks the disable delay and transition of einvp_1: the sign-off
       command does not simulate them, and the grid and off-grid checks use the same deck. A
       factor of 2, or the 0 to Z and 1 to Z tables swapped, would pass.
     - high
     - None yet. While einvp_1 is left out no disable table reaches a written library. A hand
       calculation (Z relaxing through 10 kOhm into the load) and a swap fault are to come with
       the cell's return.
     - open, with einvp_1 in signoff/pending
   * - Every dfrtp_1 transient carries its state preamble, the clear arc has two clock levels and
       each pulse width two cases, so the CI budget counted in transients understates the time
       (reasoning).
     - medium
     - The budget is measured again on 2 cores with the eight-cell sample, and the README gives
       the step times of that run.
     - README, section CI budget
   * - Sign-off checks hdll dfrtp_1 against the netlist Twinpin converts, so a conversion error
       on that cell would no longer be seen by sign-off.
     - medium
     - The conversion tests compare the converted lines with the CDL parameter by parameter, and
       the model change is allowed only below 0.42 um.
     - ``tests/netlist.test`` netlist-cdl-6.1 and netlist-narrow-1
   * - The largest transition of a point is taken apart from the largest delay only on
       flip-flops, so a combinational arc whose side vectors cross can still jump (reasoning).
     - medium
     - None: no combinational grid stopped on such a jump, and every combinational grid met its
       bound (section Delay tables of the method).
     - ``make grid`` logs in ``grids/``
   * - Disable delays of einvp_1 reach -631 ps, because under the 10 kOhm pull the driver holds Z
       only 0.5 to 0.6 V from its rail.
     - medium
     - None yet; the 10 kOhm pull is the plan's definition, and the cell is left out.
     - open, with einvp_1 in signoff/pending
   * - Removal 10 ps short at 0.01 ns after RESET_B fell while running; recovery 21 ps short
       after a CLK pulse under reset (long reset searched only).
     - high
     - Largest of three histories written; RESET_B asserted at its fastest slew.
     - ``make check-constraints``
   * - Two short to a negative hold might move toward passing.
     - low
     - None needed: the short value is the written value less max(2 % of its magnitude, 1 ps),
       which is always toward failing.
     - ``tests/constraints.test``

Findings while building the admittance fit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Held pins behind an off series transistor (hd nand2_1 A with B low) carry a remainder
       whose real part at the lowest frequencies is a few parts in 1e4 of ``|Z|`` and of either sign
       (-3 pS), which outweighed the sections on plain rows: 373 of the 3069 hd fits found no
       order within 5 % (``bench/weights.tcl`` on commit 0da83cb).
     - high
     - Rows weighted by ``1/|Z|`` and reweighted by ``1/|D|`` over 3 further solutions; 6 fits
       of the 3069 stay without an order (hdll: 354 and 4).
     - ``tests/fit.test`` fit-weights-1 and fit-weights-2 (the nand2_1 case)
   * - Simpson's rule on the planned 9 bias points missed the charge of hd xnor2_1 B (A high,
       output held at 1.8 V) by 0.21 fF, because C(V) peaks at 9.42 fF within 0.1 V of 0.79 V
       (``bench/bias_points.tcl`` on commit 0da83cb).
     - high
     - 33 bias points, which agree with 65 within 0.01 fF on that state.
     - every held agreement of ``make check-admittance`` on both kits
   * - A nodeset on the clock buffer's nodes at the wrong clock level opened the master while the
       operating point was found, and a stored 1 came out as Q at 0 V.
     - high
     - Only the nodes whose levels differ between the stored bits are set.
     - the output check of every flip-flop job

Review of the admittance fit
----------------------------

The admittance plan as built (the states, the bias grid, the flip-flop nodesets, the weighted
fit, the gates and pending rows, the self-check, the two faults and the budget) was read by a
reviewer who had only the request and that plan, with short ngspice probes of hd cells. The
plan was changed as stated.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - hd einvp_1 Z with the driver off conducts about 2.7 nS at mid-supply, so the series C of
       the network does not exist there, and no network of positive sections fits it (32.9 % at
       best with C fixed at the merged value, probe).
     - high
     - None: a pin with a DC path is outside the paper's shunt branch. Z stays out of the fitted
       set in both kits and stands listed with its figure.
     - ``twinpin:admittance-fitted`` rows of einvp_1 Z
   * - The Miller comparison is the held comparison a second time, because the settled
       switching figure stands on both sides, so a switching run that never switched passes.
     - medium
     - The switching states of combinational cells and of the three-state data pin are compared
       with their settled switching figures too.
     - ``make check-admittance``; ``tests/admittance.test`` admittance-switching-1
   * - The sign of a Miller part within the bound of zero is set by where a peak of C(V) falls
       in the bias grid (buf_1 A: -0.038 to +0.016 fF against 0.000 fF), so eight pins failed
       on sign for good.
     - medium
     - Figures of opposite sign past the bound cannot agree within it, so the bound judges the
       sign; the report marks a sign within the bound as not resolved.
     - ``tests/admittance.test`` admittance-bound-3
   * - With the output free, einvp_1 Z sits at a leakage level that no transient starts from
       (1.34 V with A low and TE low).
     - medium
     - A free three-state output is tied through 1 GOhm to the level it starts from. TE with A
       high then misses 5 % at 0.45 V (6.1 % hd, 6.7 % hdll) and stands listed.
     - ``twinpin:admittance-fitted`` rows of einvp_1 TE
   * - With the nodeset levels of the clock away from its active level, a held state swept on
       the clock lost its bit from 0.79 V up, and the check read Q only at the ends.
     - low
     - Levels of the active clock level first; held states checked at every bias; 1000
       iterations before stepping, and a flip-flop job that steps fails, because stepping
       drops the nodesets (two biases of hd dfrtp_1 stepped at the default). Switching states of
       a flip-flop are reported and not compared.
     - the output check of every flip-flop job; ``tests/admittance.test`` admittance-levels-*
   * - A pin listed as left out of the fitted set could regress without bound.
     - medium
     - Each row gives "at most X % in N states", and the gate fails past it.
     - ``tests/admittance.test`` admittance-gate-regressed
   * - The check read capacitance records that it did not depend on.
     - medium
     - make check-admittance depends on every capacitance record, so the Miller-sign fault
       remakes them before it fails on value.
     - ``[[fault]] miller_sign``
   * - The budget left out the reruns of the Miller-sign fault and was not measured on 2 cores.
     - low
     - Measured in ``.ci/run`` on 2 cores (README, CI budget).
     - ``.ci/run`` step times

Review of early paths and side-vector groups
--------------------------------------------

A timing group per side vector, capacitance ranges over circuit states and early paths in the
path check were read by a reviewer who had only the request and that plan, with OpenSTA runs on
the hdll kit's Liberty and ngspice runs of hd cells. The first two rows are the faults that
led to the change.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - buf_1, a2bb2oi_1 A1_N, nand2_1 A at 0.05 ns, early: one group an arc held the slowest
       vector, +15.1 % (hd).
     - high
     - A group per side vector with ``when``.
     - ``make check-paths`` (sta/paths.list)
   * - buf_1, inv_8, nand2_1 A early at 0.05 ns: range bottoms from source-held runs and 0.01 ns
       windows, -11.2 % (hd).
     - high
     - Source-held runs and slews below the written one left out of ranges.
     - ``make check-paths`` (buf_inv_nand, chain11); capacitance-summary-3, -12
   * - OpenSTA takes an arc's delay from one ``when`` group and merges the output slew over every
       group and input edge, so xnor2_1 Y rising early takes the slew of the other sense (129.5
       against 290.4 ps, a 4 fF load, hdll kit tables).
     - medium
     - None in the library. The gate holds each path timed along its own arcs, OpenSTA's
       arrival beside it: hdll path2 early is -4.74 % along, -10.43 % in OpenSTA. hdll xnor2_1
       is back in the library.
     - paths-along-1 to -4; early rows of ``make check-paths`` through xnor2_1 (path2, chain11),
       commit c122907
   * - A written slew chosen by its place in the grid would move where refinement adds a point.
     - low
     - The capacitance runs take the kit's own index_1, which refinement never changes; the
       method names the value, 0.122474 ns.
     - ``make check-capacitance``
   * - The clear arc of dfrtp_1 keeps the slower clock level, which the hdll kit gives 2.7 %
       apart in delay and 8.4 % in transition.
     - low
     - None yet. OpenSTA times clear arcs only with timing_enable_preset_clear_arcs, and the
       project's records put the two levels within 2.5 %.
     - not covered; named in the method
   * - buf_1 with 16 more nand2_1 A inputs, 0.05 ns: one-point ranges timed held fanout early
       +17.3 % and slow-switching fanout late -15.7 % (hd).
     - high
     - Ranges over every circuit state by delay and slew windows.
     - ``make check-paths`` (buf_nand_fanout); capacitance-summary-12
   * - buf_1 and five mux2i_1 A0, 0.01 ns, early: path pins take the held bottom, -20.83 %
       (hdll).
     - medium
     - Class bound 20 %, kit's library measured. No bottom also keeps 16 held loads within
       10 %; hdll mux2i_1 left out, open.
     - ``make check-paths`` (buf_mux5, buf_mux_fanout in hd); paths-held-1 to -4
