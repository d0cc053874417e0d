# FEINT

FEINT (Fitted Exp-channel INvolution Timing) is a Tcl 8.6 command set that characterises sky130 standard cells from its own ngspice runs. It tells the integrators of a memory macro which short pulses the macro's control cells pass, shrink or swallow, and it writes the Liberty, Verilog and pulse-degradation tables that OpenSTA, Yosys, Icarus and ngspice read. Every number in a written model comes from ngspice runs of the project on the kit's cells.

## 1. Commands

The two commands below do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | the main job, `flows/first_release.tcl`: the Liberty of the six cells and the pulse method on all 16 arcs, with its report in `build/reports/pulse_report_tt.md` |
| `make check` | the test command: tcltest suite, CI's fixed sample `flows/ci.tcl` from an empty `build/`, `signoff run signoff/feint.toml`, and the list of unmet figures |

The committed `reports/pulse_tt.md` is the report of the main job finished on commit aa8996f: the degradation tables of 11 of the 16 arcs were written, and the other 5 were listed on `signoff/pending` with their measured error. Its section 9 adds the cost of the pulse method on the two CI arcs after the cuts of commits 0c1e756 to 7e852fd, and sections 10 to 12 add later runs of CI's sample, with the convergence study behind the decks' integration method in section 12. Section 13 gives run M3, `.ci/run` on commit 6adfbce, with the split Wc cells, the cells at the limit judged by the bound and the ten points of design review R37: nor2_1:A->Y holds every set of points, at worst 0.57 times the bound, while or2_2:A->X misses by up to 4.14 times, mostly in its curve grid, so its tables are not written and it stands on the list. The main job was not run again, so the other arcs' figures stand as measured on aa8996f.

`make check` ends in a line `N passed, N failed` for the tcltest suite, then runs the flow and sign-off. CI's sample writes the Liberty of all six cells, because the kit median is a figure of the corner, and runs the pulse method on nor2_1:A->Y and or2_2:A->X, the arcs that the specification's example commands name. It fails on a failed test, a failed flow, a sign-off verdict of SIGNOFF FAIL or SIGNOFF ERROR, or a pending list that holds an accuracy check or lacks a miss of the run. CI (`.ci/run`) installs the Debian packages it uses, checks the tools, calls `make check` and prints its wall time. On a clean clone of commit 6adfbce it took 7145 s with `taskset -c 0,1` and FEINT_JOBS=2, against 5631 s on commit c189891 before the split Wc cells, so CI is over the specification's 60 minutes on two cores. The pulse report's sections 9 to 13 give the cost by step, and `signoff/pending` holds the row `ci_two_core_budget` until the 2-core run meets 45 minutes. With six cores the same commit took 3532 s. The comparison report gives each arc's core minutes, transients and decks by step of the pulse method. Sign-off's `[[bench]]` pulse runs `bin/pulse_row`, which predicts the unseen and review points of the run afresh from the channel files and prints the worst ratio of the arcs that do not stand on `signoff/pending`, for the `[[spec]]` rows unseen_points and edge_delays; the planted faults of `tests/faults/` are `[[fault]]` entries on that row.

## 2. Tools

The following tools must be on PATH. Debian packages cover Tcl, tcllib, tcl-dev, gcc, gnuplot and make; the rest come with the machine.

| Tool | Used for |
|---|---|
| `tclsh` 8.6, tcllib, tcl-dev, gcc | the command set, its C extension for the exp-channel fit, and its tests |
| `gnuplot` | histograms of `fe_compare` |
| `ngspice` 45 | every simulation |
| `magic` 8.3 | R and C extraction of the kit's layouts |
| `sta` (OpenSTA) | reading the written Liberty, through sign-off |
| `yosys` | reading the written Liberty, through sign-off |
| `signoff` | the project's sign-off |

The kit is sky130A under `$PDK_ROOT`. `signoff` is the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which CI prints, and a release waits until that list is empty.

## 3. A session

A Tcl script of `fe_*` commands is run with `bin/feint SCRIPT`. The commands built so far are these.

    fe_load_kit -pdk sky130A -corner tt -netlist extracted
    fe_read_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1}
    fe_write_liberty
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty
    fe_bisect_cancel -arc nor2_1:A->Y
    fe_sample -arc nor2_1:A->Y -points 9
    fe_fit -arc nor2_1:A->Y -channel table
    fe_refine_template -arc nor2_1:A->Y
    fe_sample -arc nor2_1:A->Y -points 4
    fe_fit -arc nor2_1:A->Y -channel exp
    fe_compare -arc nor2_1:A->Y -spice -unseen 12 -case tests/cases/case_r37.txt -histogram
    fe_predict -arc nor2_1:A->Y -table degradation -out tables/

`-arc` takes an arc name, a prefix or a list of them, and every arc without it. The following table lists what each command writes under `build/`.

| Command | Writes |
|---|---|
| `fe_read_cells` | `extracted/CELL.spice` (Magic R and C) or `plain/netlists/CELL.spice` |
| `fe_write_liberty` | `lib/tt/feint_tt.lib`, `reports/static_tt.txt`, `reports/misses_tt.txt` |
| `fe_bisect_cancel` | `reports/cancel_tt.txt`, the cancellation width of every arc, template point and polarity, bisected to 0.1 ps |
| `fe_fit -channel table` | `channels/tt/ARC.txt`, the degradation channel of every template point and polarity |
| `fe_refine_template` | `reports/refine_tt.txt`, the refined grids of each arc with the split cells of its Wc grids, and `channels/tt/ARC.txt` again |
| `fe_compare` | `reports/compare_tt.txt`, `reports/unseen_tt.txt`, `reports/misses_pulse_tt.txt`, `reports/histograms/*.png` |
| `fe_draw_review` | the case file of `-out`, the review points of each arc drawn as its unseen points are, at `-seed` and `-count` points an arc, headed by the `-generator` text |
| `fe_predict` | `tables/ARC.txt` for every arc that met the bound, and `tables/exp/ARC.txt` where its exp-channel met it too |

The written pulse model is the degradation channel. At each template point and pulse polarity it holds the cancellation width Wc, bisected in ngspice, and the measured output width of eight pulses as pairs of s = sqrt((Wi - Wc)/D) and y = (Wo - (Wi + d2 - d1))/(Wc + d2 - d1), where d1 and d2 are the long-pulse delays of the first and second output edge and D the larger of their magnitudes. Between template points y is interpolated bilinearly on linear axes and along s by a monotone cubic. Wc is interpolated by a monotone cubic (Fritsch-Carlson) along each axis on linear axes, which reads the nodes of the cell and one either side, and every reader of Wc uses it: the prediction, the unseen comparison and the refinement's midpoint checks. d1 and d2 come from the static tables. The exp-channel of the specification is fitted to a long pulse and three short ones at the same points and reported beside it as the analytic reference.

`fe_refine_template` refines two grids of each arc from the 5 by 5 template, up to 16 breakpoints an axis, and each grid grows only where a cell misses. The Wc grids go first, so that the curve grid's probes bisect from a Wc that is close already. A cell of the curve grid is probed at its centre, with Wc bisected there and pulses at s = 0.1 and 0.7, unless its bilinear prediction and a monotone cubic through the neighbouring nodes agree within a quarter of the allowance. One agreeing cell in four, by its place in the grid, is probed all the same, and a miss among those refutes the estimate of its arc for that round, so that every other agreeing cell of the round is probed too. A probe's pulses run at the step of the Wc bisection at its own point and again at half of it. A probe whose two runs differ by more than a tenth of the allowance is undecided: it neither passes nor adds a breakpoint, and the refinement report lists it by arc and cell. A probe that misses its prediction by more than a third of the bound adds a breakpoint, whose new nodes are sampled only where the missed cell reads them. The other nodes of the new line are filled with the weights of the sampled nodes that the grid before gave there, so every cell that does not touch a missed cell predicts exactly as before and keeps its check. The Wc grid of each polarity starts from the template and grows by bisections alone, where the interpolated Wc in the middle of a cell misses the bisected one by more than its tolerance: the Wc error that moves the output by a third of the allowance at 0.5 % above Wc, from the onset steepness k there. A cell's centre is judged after the round's nodes, first by two pulses a tolerance either side of the interpolated Wc, which decide it when the narrower does not cross and the wider does; only a centre that misses is bisected. Every Wc bisection, at a node, a cell's midpoint or a curve probe, adds one run at 0.5 % above its Wc at its own step and reads its own k from it. A node is first bisected to the tolerance of the k interpolated from the curve grid, then once more to its own tolerance where that is tighter, and a node whose own run fails or never crosses has no k and is undecided. A new Wc line is bisected at the nodes that the missed cell reads and outward from them until two successive nodes show an error of the grid before within their tolerance, and the rest of the line is filled from that grid. Each Wc node is bisected to a fifth of its tolerance, a margin finer on a new bisection, and its three onset samples run at the step of that bisection; a curve node bisected again at another step has its onset samples placed on the new Wc and run again. At half the step, two pulses a tenth of its tolerance either side of its Wc decide it when the narrower does not cross and the wider does. Otherwise it is bisected again at half the step, then at a quarter and an eighth of it while two successive runs differ by more than a tenth of the tolerance, each of these runs resolved to half that tenth, and a node whose runs never agree is undecided and keeps its arc out of the tables. Where the limit refuses breakpoints, those of the worst-missed cells go in first, and a grid at the limit on both axes judges its cell centres but probes no cell edge. Once a Wc grid takes no more breakpoints, each cell that still misses is split into quarters about its centre: the midpoints of its edges are bisected, and each quarter's centre is judged as a cell of the grid is, down to three levels below the grid (`feint::idm::split_depth`). Wc inside a split cell is read from the cubic on its three slews and loads, so its neighbours keep their values and checks, and the grid follows a bend of the (slew, load) plane without a breakpoint across the whole axis. Every Wc cubic takes three-point tangents, the slope of the parabola through a node and its neighbours, which is exact for a quadratic on an uneven grid. A cell that still misses when refinement ends, a quarter at the depth limit or a curve cell at the breakpoint limit, is a cell at the limit and is judged by the bound itself in `fe_compare`, as its limit set: a Wc cell gets pulses 0.5 % and 5 % above the Wc bisected at its centre and at the midpoints of its edges, run as near points are, and a curve cell's probe pulses are predicted again with the refined model. The refinement report counts each grid's new nodes that were sampled or bisected and those filled, and gives the old error at every bisected Wc node. The comparison report splits each arc's core time by step of the method. `fe_define_template -points_of_use FILE` adds the (slew, load) pairs of the file, one `ARC SLEW_PS LOAD_FF` a line, to every grid of the arc.

An input pulse is two straight ramps of the table's slew. The tables hold only for such pulses, and not for a pulse whose two edges differ in transition, such as one that a real gate drives. A pulse's width is the time between the starts of its two ramps, which is its 50 % width whenever it reaches half the supply. A pulse narrower than its ramp turns back before the rail and is measured like any other. Each ramp of the pulse and bisection decks is written as eight collinear PWL pieces, so that ngspice places a time point at every corner, and these decks integrate with the trapezoidal method at reltol 1e-4. The choice comes from `flows/convergence.tcl`, which bisects Wc at the 5 by 5 template nodes of nor2_1:A->Y and or2_2:A->X under each method, number of pieces, step factor and reltol and compares it with runs at a sixteenth of the step. The static decks keep gear, one piece and reltol 1e-3, because the study measured the cancellation width alone. The settings are `feint::pulse::method`, `reltol` and `ramp_pieces`, their static counterparts in `feint::static`, and `feint::idm::step_factor`, which scales the largest step of every pulse point. An arc whose degradation channel misses the bound of 5 % or 2 ps at an unseen point, or whose widest samples' edge delays miss its static tables, is printed with its error, is left out of the tables and stands on `signoff/pending`. A near unseen point's Wc is bisected at the point as a node of the model's tolerance there would be. The point runs at that bisection's step and at half of it, then at a quarter and an eighth while two successive runs differ by more than a tenth of the allowance, and is judged at its finest run; a point whose runs never agree twice in a row is undecided and fails its arc. `fe_compare -review FILE` runs the review points that `fe_draw_review` wrote to FILE beside each arc's own unseen points, a near one with its Wc bisected at the point again and its runs down the same steps, and an arc passes only if both sets hold. An arc that FILE lacks fails. `fe_compare -case FILE` judges the points of a fixed case in the same way, such as the ten points of design review R37 in `tests/cases/case_r37.txt`, and an arc passes only if they hold too. A case judges only the compared arcs that it names, and one that names none of them fails. An arc passes only if its cells at the limit hold the bound as well. The comparison report gives each set's worst ratio by region apart, and `unseen_tt.txt` names each point's set.

Every deck includes only the device models that its netlist needs. The corner's section of the kit's `libs.tech/combined/sky130.lib.spice` is read at run time, and the deck gets the section's `.param` lines, every file of the section that defines no device, and the files that define the subcircuits and models the netlist instantiates, followed through each subcircuit's own instances. For the six cells that is the corner's parameter files, `models_global.spice` and `models_fet.spice`, which load in under 0.1 s of a core against about 4 s for the whole section. A device that no file of the section defines, or an instance whose model cannot be told from its line, fails with its name.

`FEINT_JOBS` sets the number of ngspice processes that run at once (default: the number of cores). Results of every deck are cached under `build/cache`, keyed by the deck text with its included project files inlined, which holds the paths of the kit files it includes, and by the ngspice version. Decks are cut by cost for the worker count, so a cache serves a later run with the same `FEINT_JOBS`. The pulse and bisection decks of each arc are cut from that arc's own points, so a change in one arc leaves the decks of the others as they were.

## 4. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `lib/feint/` | the Tcl package |
| `decks/` | SPICE deck templates |
| `flows/` | Tcl sessions: `first_release.tcl` for `make run`, `ci.tcl` for `make check`, `resolution.tcl`, `convergence.tcl`, and `review_draw.tcl`, which drew the review points of every arc from the template channels into `tests/cases/review_20261221.txt` |
| `signoff/` | sign-off configuration, locked limits, `pending` |
| `tests/` | tcltest files, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` (planted bugs) |
| `src/` | `expfit.c`, the exp-channel and its Levenberg-Marquardt fit as a Tcl extension |
| `samples/` | a small Liberty sample written by the flow and held to the rebuilt one |
| `reports/` | short reports of the CI run |
| `doc/` | design review table |
