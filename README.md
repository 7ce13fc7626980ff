# Twinpin

Twinpin characterises the input pins of sky130 standard cells in ngspice and writes the result as Liberty. Pin capacitance is measured by charge, split into rise, fall and Miller parts, and NLDM delay and transition tables come from a plain ngspice sweep. The AC admittance of every pin at each DC input state is fitted as a capacitor in series with G-C sections by the least-squares rational (Cauchy) method of a wide-band spiral-inductor model, and compared with the charge figures. Everything runs under tclsh. The numerics (waveform integration, threshold crossings, table interpolation and the rational fit) and the Liberty lexer sit in a small C++ extension built on tcl-dev stubs and Eigen. The product contains no Python.

The kit's Liberty header supplies units, thresholds, voltages and each cell's index grid, and nothing else is taken from the kit's Liberty. Every table value comes from Twinpin's own ngspice runs on the kits' netlists with the models of libs.tech/combined: the hd SPICE netlist as shipped, and the hdll CDL netlist converted for ngspice.

## Use

Twinpin needs a machine with ngspice 45, OpenSTA (`sta`), Yosys, `signoff`, tclsh 8.6 and the sky130 kits in `$PDK_ROOT` (sky130A and sky130_fd_sc_hdll). The rest installs from Debian's packages:

    apt-get install tcl tcl-dev tcllib libeigen3-dev g++ make patch git

The two commands are:

    make -j8 lib   # characterise and write build/lib/sky130_fd_sc_hd/tt/twinpin_sky130_fd_sc_hd_tt.lib
    make test      # the tests; the last line reads 'N passed, N failed'

`make lib` builds eight sky130_fd_sc_hd cells at the tt corner by default: inv_8, xnor2_1, a2bb2oi_1, mux2i_1, nand2_1, buf_1, the three-state inverter einvp_1 and the flip-flop dfrtp_1 with its setup, hold, recovery, removal and pulse-width constraints. einvp_1 is built and compared with its committed sample but left out of the written library (LEFT_OUT in the Makefile), because OpenSTA counts the capacitance written on its Z twice and paths through it time 26 to 52 % slow; signoff/pending gives the details. KIT, CORNER and CELLS choose others, and cells are named short or in full. The same eight cells of sky130_fd_sc_hdll are built with

    make -j8 lib KIT=sky130_fd_sc_hdll

which writes build/lib/sky130_fd_sc_hdll/tt/twinpin_sky130_fd_sc_hdll_tt.lib with the hdll header's units, thresholds and slew derate of 0.75; einvp_1 is left out of it for the same reason as in hd, and so is mux2i_1, because an early path through five of its A0 inputs times 20.83 % fast, past the class bound of `make check-paths` (`make check-paths KIT=sky130_fd_sc_hdll` on commit ff608c8; signoff/pending). A shorter cell list is given as

    make -j8 lib KIT=sky130_fd_sc_hd CORNER=tt CELLS="inv_8 xnor2_1"

Every ngspice session is single-threaded, so give `-j` the number of cores. The section CI budget gives the time of every step of the default build. `make lib` prints one line a finished job (`[12/33] capacitance sky130_fd_sc_hd__xnor2_1 A  14.2 s`), and a closing line with the library written, its cells, the corner and the wall time. A changed cell list rebuilds the jobs file and the merged library. Only one build at a time runs in a tree, and a second `make` is refused with a message naming the first. A stopped build stops its ngspice sessions, keeps the last good run folder of every job, and reruns from the job that was stopped.

`make lib` simulates the timing tables of hd inv_8, xnor2_1 and einvp_1, or of hdll xnor2_1, mux2i_1 and dfrtp_1 with its constraints (REBUILT in the Makefile, chosen so that every deck and the hdll derate run in CI), and measures the capacitance of every cell. The other cells take their timing tables from the committed samples in liberty/KIT/tt/, which pass through the current writer with the fresh capacitance. `make lib FULL=1` simulates every cell. A change to a netlist, the kit header, a deck, the code of a simulating stage or a grid makes the samples stale, and CI then fails with the input named until `make samples` has simulated every cell again and rewritten liberty/.

signoff/twinpin_hd.toml and signoff/twinpin_hdll.toml name the eight cells of the request in each kit. The hd library holds seven of them and the hdll library six, and every cell left out stands in signoff/pending until it can be merged. Sign-off simulates hdll dfrtp_1 on the netlist that Twinpin converts (a `[[cell]]` entry in signoff/twinpin_hdll.toml), because ngspice finds no model for the 0.36 um nfet_01v8 devices of the kit's CDL, which Twinpin writes on special_nfet_01v8 as the hd SPICE netlist does for the same devices.

`tclsh bin/twinpin help` lists the commands behind the make targets (single capacitance and timing jobs, the writer, `lib merge`, `lib compare`, `lib roundtrip`, the checks and the report). An error prints one line, `twinpin: WHERE: WHAT`, and exits 1. `TWINPIN_DEBUG=1` adds the Tcl traceback.

`make lib` builds the extension, writes one run folder a job under build/run, one record file a job under build/records, one Liberty file a cell, and merges them into one library.

## Tools

| Tool | Used for |
| --- | --- |
| tclsh 8.6, tcllib, tcl-dev, g++, Eigen 3 | the package and its extension |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the written libraries and timing whole paths |
| `signoff` | the project's sign-off of the written libraries |
| Yosys | mapping the designs of `make check-synth` and proving them equal to their RTL |

`signoff run signoff/twinpin_hd.toml` and `signoff run signoff/twinpin_hdll.toml` judge the written libraries: OpenSTA and Yosys read it, its functions agree with the transistors, its tables agree with fresh ngspice runs on and between grid points, and its delays lie near the kit's own tables. Only a run whose last line is SIGNOFF PASS is signed off. Items that are not built yet stand in signoff/pending, and a run with open items ends SIGNOFF OPEN.

## Checks

| Target | Bound |
| --- | --- |
| `make check-capacitance` | median error of rise_capacitance, fall_capacitance and capacitance against the kit at most 25 % for each library; constant-current second simulation of inv_8 A within 5 % of the written rise and fall figures; the ramp of the capacitance run behind them, read at the slew thresholds over the derate, within 5 % of its table slew |
| `make check-unseen` | worst delay and transition error at off-grid points within 5 % or 2 ps |
| `make check-paths` | whole paths, late (`-path_delay max`) and early (`-path_delay min`), timed along their own arcs in the written library's tables within 10 % of transistor-level ngspice with every stage in its slowest side vector for a late path and its fastest for an early one, and within 20 % for one class: an early row timed fast that switches, after its input, a pin whose capacitance range starts more than 10 % below its written capacitance (OpenSTA loads such a pin's net with its held bottom on every early path, and the kit's own library misses 10 % on the same paths): each stage takes the group of its sense with the largest (late) or least (early) delay, at the transition of the previous stage's group, on OpenSTA's net loads. OpenSTA's own arrival stands beside it in reports/paths_KIT_tt.md, each of its stage delays equal to its table within 0.5 %; it is not held to the 10 %, because OpenSTA merges the slew at a pin over every arc into it, so its early arrival can lie more than 10 % early where a stage has arcs of both senses into one output edge (hdll path2 through xnor2_1). The kit's own library is timed along the same paths beside them and not held to a bound. The paths of sta/paths.list end on a cell input, held in the state of its side inputs that draws the most charge (late) or the least (early), and buf_nand_fanout and buf_mux_fanout load their buf_1 with 16 more nand2_1 A or mux2i_1 A0 inputs held the same way. hdll buf_mux5 (buf_1 and five mux2i_1 A0 stages) missed the 20 %, so hdll mux2i_1 is left out of the hdll library, and the named paths through it are printed and not timed on hdll; see the method, Path check |
| `make check-synth` | Yosys maps a 4-bit adder with a bank of 2-to-1 multiplexers, and a 4-bit counter with asynchronous reset and three-state outputs, onto written cells only, with einvp_1 and dfrtp_1 placed in the counter. `check -assert` finds no problem, `equiv_status -assert` proves every adder output bit equal to the RTL, and `sat` proves the counter outputs equal to the RTL in 40 steps from reset with high impedance read as 0 and as 1. Until the written library holds einvp_1 and dfrtp_1, the check fails naming them |
| `make check-samples` | every committed sample's stamp equals the digests of its current inputs |
| `make check-count` | the records of the CI build hold at most TRANSIENT_BUDGET transients (4000) |
| `make check-fit` | every element of the spiral-inductor paper's Table I (single and double loop with both shunt circuits) recovered within 2 % from one ngspice run; the BiCMOS inductor paper's analytical extraction is printed beside and not gated |
| `make check-admittance` | every state of a pin in the fitted set reproduces its AC admittance within 5 % at the frequencies held out of its fit; the AC charge of each held state, and of each switching state whose output the pin drives, within 0.2 fF or 3 % of its settled charge figure; each Miller part within 0.2 fF or 3 % of the settled switching figure less the held AC charge; every miss stands by name and figure in signoff/pending; the figures go to reports/admittance_KIT_tt.md |
| `make check-constraints` | at the middle point of each flip-flop constraint table (setup, hold, recovery, removal, pulse width), a fresh simulation passes at the written value and fails 2 % or 1 ps short of it, whichever is larger; so do recovery and removal after each history of decks/histories.list, which its own deck gives edge by edge; the figures go to reports/constraints_KIT_tt.md |
| `make check-roundtrip` | the shipped hd and hdll tt Liberty files parse, write and parse again to an equal tree with equal token counts, OpenSTA reads the written copies without a warning, and a fixed sample of arcs and input pin loads reports the same delays, slews, constraints and pin capacitances in OpenSTA for the original and the copy at five points |

`tclsh bin/twinpin lib compare A B` prints the first difference between two Liberty files with its path (for example `library(x)/cell(sky130_fd_sc_hd__inv_8)/pin(A)/rise_capacitance`) and exits with 1, or with 2 when a file cannot be read or does not hold exactly one library group. `tclsh bin/twinpin lib merge OUT IN...` checks every table of every input against its indices and template and names the input file in each error. Numbers compare as exact decimals. The shipped Liberty files are only read, and their written copies stay in build/roundtrip.

Every check target takes KIT, and CI runs each on both kits. `make check-admittance` runs one AC job a cell (`tclsh bin/twinpin admittance KIT CORNER CELL`) and compares it with the capacitance records of every pin, which it remakes where they are out of date. `make check-capacitance` also writes reports/capacitance_KIT_tt.md with a per-pin error histogram, the pins past 25 %, and one pin a cell measured again on the Magic netlist that `signoff extract` writes. `make report-kits` writes reports/hd_vs_hdll_tt.md, which lists the rise, fall and Miller parts of each pin in both kits with their difference and the devices of each netlist; no cause of the differences is measured yet. `make grid` refines each cell's index grid and writes the committed files in grids/; `make lib` sweeps those values.

## CI budget

.ci/run must end within 60 minutes on a machine of 2 cores. The table gives its step times on a fresh clone of commit 482fb0f with an empty HOME, run on 2 cores (`taskset -c 0,1`), and on a fresh clone of commit 6f1707f run on 6 cores (`taskset -c 2-7`) while a 2-core run of the same commit used the other two. Apart from the first 70 s, when the build step of a stopped run still ran on the same two cores, nothing else ran on the machine during the 2-core run. Since 6f1707f, check-paths runs one ngspice session a path instead of one a state, and recovery and removal are searched from three histories and checked after the rows of decks/histories.list. Each kit's `make lib` rebuilds the timing tables of its three REBUILT cells (hd inv_8, xnor2_1 and einvp_1, hdll xnor2_1, mux2i_1 and dfrtp_1 with its constraints) and the capacitance of all eight cells. `make check-count` fails when a kit's count passes 4000 transients (TRANSIENT_BUDGET in the Makefile); the 2-core run counted 2656 (hd) and 2732 (hdll).

| Step | hd, 6 cores | hdll, 6 cores | hd, 2 cores | hdll, 2 cores | Grows with |
| --- | --- | --- | --- | --- | --- |
| install, build, test, pending, check-roundtrip, check-fit | 304 s | | 248 s | | tests that run ngspice |
| check-samples, check-count | 4 s | 9 s | 4 s | 9 s | cells |
| lib | 232 s | 339 s | 509 s | 810 s | cells (capacitance), rebuilt cells (timing, constraints) |
| check-capacitance | 96 s | 110 s | 92 s | 95 s | cells (one extracted pin a cell) |
| check-admittance | 57 s | 76 s | 90 s | 101 s | cells and their states |
| check-unseen | 88 s | 83 s | 207 s | 205 s | cells |
| check-paths | 228 s | 169 s | 199 s | 148 s | cells (one path a cell) and the named paths, late and early |
| check-synth | 1 s | 1 s | 1 s | 1 s | nothing |
| check-constraints | 24 s | 32 s | 48 s | 51 s | flip-flops and the rows of decks/histories.list |
| report-kits | 5 s | | 4 s | | nothing |
| signoff run | 348 s | 12 s | 574 s | 14 s | cells and their timing groups; the hd run also plants the eleven faults |
| total | 2218 s (37 min) | | 3410 s (57 min) | | |

The 2-core run met the 60 minutes, by 3 minutes. Later fresh-clone runs on 2 cores took 3093 s (52 min, commit cfdf74e), 3860 s (64 min, commit 5cb2e0b, green but past the 60 minutes, with every step slower, test at 168 s and signoff run on hd at 728 s) and 3368 s (56 min, commit 54f67fb, which adds the named path buf_nand_fanout and two charge windows a capacitance run; check-paths took 177 s on hd and 186 s on hdll, lib 434 s and 734 s, signoff run on hd 651 s) and 2682 s (45 min, commit e3fa9bd, which puts hdll xnor2_1 back into the hdll library, so signoff judges 251 hdll arcs against 217, with every step of more than a minute faster than in the run of 54f67fb: lib hd 346 s, lib hdll 581 s, signoff run on hd 578 s, check-paths 147 s on hd and 165 s on hdll), so the budget is not always met and signoff/pending lists it. During the first 12 minutes of the run of 54f67fb, check-capacitance and signoff runs of the same work used the machine's other cores, and for its first 4 minutes the check-capacitance runs were not kept off its two cores. The 2-core run of commit 05eb987 took 2856 s (48 min). Against it, the steps that the later commits did not change took from 4 % less (check-capacitance hd) to 46 % more (check-admittance hdll), the hdll steps 23 to 46 % more, so part of the growth came from the machine. lib hdll grew from 607 to 810 s; its dfrtp_1 recovery and removal jobs now run 63 transients each from the committed values, against 27. The 2-core run of commit 6f1707f, which shared the machine with the 6-core run for its first 37 minutes, took 4413 s (74 min), so the margin depends on what else the machine runs. The plan gives tt on both kits 40 minutes of the 60, and the admittance work, the editing proofs and the peer 10 minutes together. The steps other than check-fit and check-admittance took 3215 s (54 min) on 2 cores, past those 40 minutes, and signoff/pending lists it (twinpin:ci-budget). check-fit and check-admittance took 195 s. The Miller-sign fault, which remakes the capacitance and admittance records of hd inside `signoff run`, is part of its 574 s and was not timed apart.

## Benchmark

`make bench` runs `make lib` from empty records and prints its wall time beside the summed ngspice time of its jobs, then runs the admittance job of every cell and prints each cell's AC time and fit time a pin. The goal is a wall time close to the summed ngspice time divided by the cores.

| Figure | hd, six cells | hdll, six cells | hd, eight cells |
| --- | --- | --- | --- |
| wall time | 56.2 s | 68.0 s | 198.2 s |
| ngspice sessions | 33 | 43 | 59 |
| transients | 1768 | 1876 | 2656 |
| summed ngspice time | 406.0 s | 484.9 s | 891.0 s |
| ngspice time / cores | 50.7 s | 60.6 s | 148.5 s |
| wall / (ngspice / cores) | 1.11 | 1.12 | 1.33 |

The six-cell figures are from `make bench` and `make bench KIT=sky130_fd_sc_hdll` run on commit 8db8569 on an 8-core machine, each building the default six cells of then with its kit's rebuilt set (hd inv_8 and xnor2_1, hdll xnor2_1 and mux2i_1) and the capacitance of every cell. The eight-cell figures are from `make bench` on commit 22f859c under `taskset -c 2-7` (6 cores) while a 2-core CI run used the other two; the rebuilt set then was inv_8, xnor2_1 and einvp_1, and dfrtp_1's capacitance jobs finished last. The admittance part of the same run took 60.0 s of wall time on the 6 cores:

| Cell | Pins | States | AC session (s) | Fit a pin (s) |
| --- | --- | --- | --- | --- |
| inv_8 | 1 | 3 | 7.4 | 0.105 |
| xnor2_1 | 2 | 12 | 10.5 | 0.244 |
| a2bb2oi_1 | 4 | 32 | 19.1 | 0.451 |
| mux2i_1 | 3 | 12 | 11.5 | 0.241 |
| nand2_1 | 2 | 4 | 8.8 | 0.097 |
| buf_1 | 1 | 3 | 8.4 | 0.102 |
| einvp_1 | 3 | 11 | 10.2 | 0.193 |
| dfrtp_1 | 3 | 16 | 49.2 | 0.262 |

The AC time of a cell includes loading the models, and dfrtp_1's includes the transient that finds the nodeset levels of its stored bit. A pin's fit time covers 33 biases of each of its states.

`tclsh bench/weights.tcl KIT tt` fits every state of a kit's admittance runs again with plain, 1/|Z| and reweighted rows and counts the fits that find no order within 5 %, and `tclsh bench/bias_points.tcl KIT tt CELL PIN SIDE LEVEL` integrates one held state on bias grids of 9 to 65 points against its settled figure. doc/method.rst gives their figures.

The method, the decks and the checks are described in doc/method.rst. The design review is kept in doc/design_review.rst.

`make bench-liberty` times the Liberty round trip of the shipped hd and hdll tt files against OpenSTA's `read_liberty` of the same file, which is timed inside sta so that its start-up is left out. The round trip is reading, parsing, writing to disk, parsing the copy from disk and comparing the two trees. Each figure is the best of five runs, each OpenSTA read in a fresh process. The goal is a round trip within 3 x OpenSTA's read time.

| File | read | parse | write | parse again | compare | round trip | OpenSTA | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 0.02 s | 0.51 s | 0.33 s | 0.62 s | 0.24 s | 1.84 s | 0.74 s | 2.50 |
| sky130_fd_sc_hdll__tt_025C_1v80.lib.gz | 0.08 s | 0.60 s | 0.33 s | 0.68 s | 0.29 s | 2.26 s | 0.76 s | 2.97 |

The figures are from `make bench-liberty` run on commit f64bf5e on an 8-core machine. Three further runs of the same commit on the same machine gave ratios from 2.57 to 3.62 (hd) and from 2.57 to 2.91 (hdll), because both sides vary by up to 40 % from run to run, so the goal is met narrowly and not in every run (see signoff/pending). The lexer is C++ in the extension, and the grammar, writer and comparison are Tcl.
