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
     - not built (``twinpin:admittance``)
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
     - not built (``twinpin:synth`` and the two ``present`` rows)
   * - The round trip compares the parser's first tree with its second, so anything the parser
       drops on first reading (a repeated complex attribute, an unknown statement) is never
       seen.
     - high
     - A separate scan counts every token of the original and the written text, comments,
       spacing, continuations and order aside, and any difference fails.
     - not built (``twinpin:roundtrip``)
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
