Design Review
=============

FEINT characterises six sky130_fd_sc_hd cells from its own ngspice runs and
writes their Liberty. Before design work began, its architecture was worked
through with concrete cases at the limits of slew, load, polarity and budget,
and the plan was changed wherever a case broke it.

1. Failing Cases
----------------

The table gives each case with its severity, the fix or the reason for none,
and the test or run that covers it. R1 to R12 were worked on the plan and R13
came from probes of the pulse model. S1 to S6 were found later by reading the
plan alone. R14 to R21 come from the second reading of the plan, on the
degradation channel and its refinement, R25, R26 and R30 from the third,
on its cost, and R23, R24 and R27 to R29 from the fourth, on the near region
at a fresh draw of 24 points an arc. R31 to R34 and R36 come from the fifth,
on the cost and coverage of the pulse method after the CI run on commit a4428ae,
and R37 from converged points that no unseen or review point reached.

.. list-table::
   :header-rows: 1
   :widths: 5 8 36 33 18

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - On nor2_1 B->Y at 45.2 fF, inside the last template interval of 23.8 to 86.1 fF, δ∞ interpolated on the template in log load overshoots by about 20 %. The output width is then 87 ps off against a 38 ps bound, and buf_8 up to 5 pF misses by a factor of five.
     - δ∞ is read from the refined static tables with OpenSTA's linear interpolation. Only Tp/δ∞ and Vth are interpolated on the template, which gains breakpoints where a midpoint misses by more than half the bound.
     - idm.test: channel-between-points and channel-last-interval-extrapolated, table.test: interp-last-interval-both-axes, degradation.test: table-last-interval-both-axes and table-first-interval-both-axes. The template's breakpoints are built by ``fe_refine_template`` (R17, R18, R21).
   * - R2
     - high
     - A fault that swaps f↑ and f↓ inside the fit is undone by the refit, because free Tp and Vth recover the same delay curves. Such a planted fault could never fail.
     - Faults are planted where prediction and the Verilog writer choose a time constant. Unseen points include short T, and a second entry in the Verilog writer must fail the SR latch row.
     - idm.test: channel-inverting-input-rise. The three faults are patches in tests/faults/ on the prediction of the degradation channel (``table_width`` and ``corner_channel``), never on its fit.
   * - R3
     - high
     - Sample widths were placed relative to a cancellation width measured only later, and for one arc. Bisecting every arc and point for 20 steps would cost 16,000 transients for a resolution far below the time step.
     - fe_sample brackets the cancellation width itself in up to 6 runs. fe_bisect_cancel takes 12 steps, about 0.5 ps, on the named arcs and the macro only.
     - pulse.test: pulse-rc-bisect-threshold and pulse-inv1-measure-around. The search uses Illinois steps on the output's extreme while the bracket is wide, which halves the runs.
   * - R4
     - high
     - A pulse narrower than the cancellation width never crosses 50 %, so its crossing measure fails. The failure rule would then drop the arc or stop the flow, although fe_sample, fe_bisect_cancel and fe_compare drive such pulses on purpose.
     - Pulse decks record the output's peak and count its crossings. A swallowed pulse gives Δo = 0 with its peak, and only a deck error or a missing needed measure fails.
     - runner.test: run-optional-failed-absent and run-needed-failed, pulse.test: pulse-reduce-swallowed and pulse-reduce-one-crossing.
   * - R5
     - high
     - The exp-channel pair meets the involution for any parameters, so a check on the formulas cannot fail. Evaluated naively over unbounded T it drifts past 0.01 ps near 0.8 ns and takes log(0) at 2 to 3 ns.
     - The check runs on the written δ(T) tables and each Verilog instance's pair, with log1p and expm1 over a bounded T. A pair mixed from two template points and a pair with one τ off by 1 % must fail.
     - idm.test: involution-written-pair-passes, involution-tau-off and involution-two-points, expfit.test: expfit-involution-residual. The Verilog instances are not built yet, pending row ``verilog_models``.
   * - R6
     - high
     - Setting min_pulse_width of wl_pulse_gen to the cancellation bound promises a word line that only reaches half of VDD.
     - The least CLK width that gives a full-swing WL of nominal width is bisected upward from the bound and written. Both widths are reported.
     - Not built yet, pending row ``wl_pulse_gen``.
   * - R7
     - high
     - A single stop time per arc, sized for buf_8 at 5 ns and 5 pF, costs 91 minutes on 2 cores. Midpoints, circuits and fault copies were not in the budget, which assumed 8 cores.
     - Each point takes its stop time and step from its own estimated delay and transitions. The budget is set for 2 cores at about 50 core-minutes.
     - static.test: static-window-covers-estimate. The CI entry prints its wall time, 1316 s on 8 cores for the run of reports/pulse_tt.md. A whole flow run on 8 workers took about 92 core-minutes, so 2 cores would come within 15 minutes of the limit, which is still open.
   * - R8
     - high
     - Against the kit's tables, falls sit 1 to 10 % off and rises 15 to 30 %, so the median lands between 8 and 12.5 % and turns on two extremes. A miss would lose the only corner.
     - The median was measured on the six cells before the plan was fixed. R and C on signal nets with ideal rails gave 8.1 %, so the first library holds all six cells, and nets whose capacitance differs from a C-only extraction by more than 5 % are listed.
     - ``make check``, check reference of ``signoff run signoff/feint.toml``. extract.test: compare-limit-both-signs and extract-buf8-lists-x.
   * - R9
     - medium
     - maj3_1 arcs that each pass at -4.9 % add up to -10.8 % by the third carry stage of the adder. In the OR loop a width within the model error of the critical width settles differently in the two simulators.
     - Each circuit's own slews and loads join the pulse template. The loop circuits compare their critical widths within 10 %.
     - Not built yet, pending rows ``circuit_adder``, ``circuit_or_loop`` and ``circuit_sr_latch``.
   * - R10
     - medium
     - ``fe_load_kit -netlist plain`` wrote into the same library that signoff judges against the RC netlist.
     - Plain netlists and libraries are written under build/plain, which signoff does not read.
     - cells.test: cells-plain-netlist. fe_write_liberty writes a plain kit's library to build/plain/lib, which has no test of its own.
   * - R11
     - medium
     - The header, VDD and temperature came from the tt Liberty at every corner, so an ss library would state 1.8 V and 25 °C.
     - Each corner reads the header and operating conditions of its own shipped Liberty.
     - kit.test: kit-ss-own-conditions and kit-tt-header.
   * - R12
     - medium
     - IHP SG13G2 ships its cells as GDS only and has no maj3 cell.
     - None in this release. The next release extracts from GDS and picks the adder's carry cell from that library.
     - Next release, pending row ``sg13g2_cells``.
   * - R13
     - high
     - inv_1 A->Y at 100 ps and 10 fF cancels pulses up to 174 ps, 44 ps past its first-edge delay. An exp-channel with Tp ≥ 0 cannot cancel there, so it predicts about 22 times the 2 ps bound, and 11 of 12 probed arcs behave alike.
     - The bisected cancellation width is the authority on swallowed pulses. The exp-channel error is reported per arc and region, arcs that miss are listed and left out, and a replacement model goes through this review before it is built.
     - ``make check``, reports cancel_tt.txt and compare_tt.txt, summarised in reports/pulse_tt.md. Every arc that misses stands on the pending list as ``pulse:ARC`` with its worst ratio.
   * - S1
     - high
     - With δ∞ of 70 ps on both edges and a cell that cancels up to 90 ps, the exp-channel still predicts about 37 ps at 90 ps, and every Tp above zero is worse. The fit settles at Tp = 0, so the no-pure-delay fault changes nothing and left-out arcs leave the circuits without modules.
     - The degradation channel is the written model. Its effective pure delay d1 - Wc is measured at every point and is negative where a cell cancels pulses wider than d1, and the fault that drops it anchors the curve at Wc = d1.
     - degradation.test: channel-pair-by-hand and channel-reproduces-sample, method.test: method-below-wc-predicts-cancel, tests/faults/no_pure_delay.patch.
   * - S2
     - high
     - If the unseen-points row judges only arcs that remain, a fault that makes nor2_1 miss drops the arc and the row stays green. If it judges all arcs, one listed arc keeps it red and every fault looks caught.
     - Exclusions live in a committed list that the flow never extends. The row covers every unlisted arc and fails if one misses or none remain, and faults go on passing arcs.
     - degradation.test: row-listed-left-out, row-unlisted-miss and row-all-listed; ``[[spec]]`` rows unseen_points and edge_delays of signoff/feint.toml through bin/pulse_row.
   * - S3
     - high
     - WL rises when CLK falls, and a rising CLK ends it early. With a 300 ps chain and a limit measured on high pulses only, a 150 ps low phase halves WL and OpenSTA reports nothing.
     - High and low CLK widths are bisected separately with the other phase long. Both limits are written, and WL is tested just below each.
     - Not built yet, pending rows ``wl_pulse_gen`` and ``review_case_3``.
   * - S4
     - medium
     - At 1.5 ns slew and the smallest load, pulses start at 2.5 ns, beyond twice δ∞. No short sample fits and the cancellation width cannot be bracketed, so Tp and Vth there have no data.
     - The slew/0.6 limit goes. Narrower pulses are ramps of the same slope that turn before the rail, named by their 50 % width, and join samples, bisection brackets and unseen points.
     - pulse.test: pulse-rc-inside-full-ramp and pulse-point-narrow-width, method.test: method-runt-accepted.
   * - S5
     - high
     - nor2_1 A->Y falling at 1.5 ns slew and light load may switch before its input's 50 % crossing, giving a negative δ↓∞. The channel's δ↓∞ is positive for all valid parameters, so such a point cannot be fitted.
     - The degradation channel needs no special case: its scale D is the larger magnitude of d1 and d2, and y divides by Wc + d2 - d1, which stays positive. The exp-channel still cannot represent a negative delay and reports those points as having no channel.
     - degradation.test: build-negative-d1. In the static tables of the CI run of reports/static_tt.md, nor2_1 falls after its input at 1.5 ns and 0.5 fF (A->Y 52.4 ps, B->Y 2.1 ps), while inv_1 A->Y falls 10.0 ps before it, so negative δ∞ does occur on these cells.
   * - S6
     - medium
     - Pulse trains are compared only outside twice the model error around the critical width. With a 60 ps error, inputs from 80 to 320 ps go unchecked, so a worse model makes the row easier.
     - Compared input widths are fixed multiples of the ngspice critical width on both sides, independent of model error. Any disagreement there fails.
     - Not built yet, pending rows ``circuit_or_loop`` and ``review_case_6``.

   * - R14
     - high
     - Probe 7 fitted five models at the 5 by 5 template points of 16 arcs and judged them at 192 fresh points. The exp-channel missed 111 of them, up to 104 times the bound. A table of the measured output width in s = sqrt((Wi - Wc)/D) missed no long point and 4 of 64 middle ones, but 42 of 64 near points, where Wc interpolated on the template was off by a median of 1.7 ps while the output grew by 1.4 to 17 ps a picosecond of input.
     - The degradation channel is written: eight pulses a point and polarity, y read by a monotone cubic in s and bilinear between points, Wc by a monotone cubic between points (R24), d1 and d2 from the static tables. The exp-channel is fitted to the same runs and reported beside it, and both template grids are refined (R17, R18, R21).
     - degradation.test: channel-pair-by-hand, cubic-monotone-steep-step, table-last-interval-both-axes, row-unlisted-miss; method.test; ``[[spec]]`` row unseen_points; reports/pulse_tt.md.
   * - R17
     - high
     - or2_2 A->X cancels a high pulse at 21 ps and 2.0 fF at Wc = 59.4 ps, and just above it Wo is about 50.5 sqrt(Wi - Wc) ps. A Wc error of 0.25 ps moves the output by 8 to 10 ps at 0.5 ps above Wc, where the allowance is 2 ps.
     - Each Wc node gets a tolerance from its onset steepness k, the Wc error that moves the output by a third of the allowance at 0.5 % above Wc (R28), with k from its own run (R29). It is bisected to a fifth of that, with a step of at most twenty tolerances, and again at half the step, then at a quarter and an eighth while two successive runs differ by more than the tolerance; a node whose runs never agree is undecided and its arc misses (B11). Near unseen points run twice, at the step and at half of it, and a point whose two outputs differ by more than a quarter of the allowance is undecided. The spread of Wc over step and reltol on the CI arcs is measured by flows/resolution.tcl.
     - refine.test: tolerance-by-hand, tolerance-steeper-tighter, refine-undecided-node-fails, half-step-eighth-decides, half-step-eighth-disagrees; degradation.test: judge-undecided-or-empty and decided-quarter-allowance; the resolution study and the near points of the main job on all 16 arcs in reports/pulse_tt.md, sections 5 and 6.
   * - R18
     - high
     - maj3_1 C->X[A&!B] misses its 5 by 5 Wc by up to 13.3 ps. With full samples at every new node its grid would cost about 18,700 transients, and CI with it about 90 minutes on 2 cores.
     - Wc has its own grid per polarity, refined by bisections alone, and a new node starts from the Wc that the grid expects there. The bisections of every arc of a round run as one batch over the pool. CI's arcs are nor2_1:A->Y and or2_2:A->X, fixed in flows/ci.tcl.
     - refine.test: refine-kink-slew-only and refine-bilinear-no-breakpoint; the grids and cost table of the main job on all 16 arcs in reports/pulse_tt.md, section 3; the two-core measurement of ``.ci/run``.
   * - R20
     - medium
     - Once the pulse method takes its long-pulse delays from the static sweep, the delay row compares the sweep with itself, and a pulse deck that swaps one polarity's edges or builds 10 to 90 % ramps passes it.
     - The first- and second-edge delays of each template point's widest sample (s = 2) are compared with the arc's own static tables within 5 % or 2 ps, as the ``[[spec]]`` row edge_delays.
     - method.test: method-edge-check-holds, method-edge-check-swapped-edge, method-edge-check-ramp-10-90 and method-edge-check-swallowed-pulse.
   * - R21
     - medium
     - A curve check at s = 0.2 only lies above the whole near region at 16 of the probe's 64 near points. OpenSTA keeps an unconditioned timing group enabled beside conditioned ones by default.
     - The curve grid's midpoint check runs at s = 0.1 and s = 0.7 for both polarities, with the midpoint's own bisected Wc, so that it judges the curve alone. Timed paths are not built yet.
     - refine.test: curve-miss-past-half-bound and curve-miss-worst-both-orders; the curve grids of the main job in reports/pulse_tt.md, section 3. Timed paths wait in pending row ``timed_paths``.
   * - R23
     - high
     - A fresh draw of 24 points an arc (seed 20261221) left 4 of 48 near points of the CI arcs undecided. On nor2_1:A->Y, written as passing, the point at 27.84 ps and 74.4 fF (Wi = 1.044 Wc) gave 101.2 ps at half the step against a prediction of 107.3 ps, 1.21 times the allowance, and its Wc error explained none of it. Wc nodes were bisected at a fine step, while near samples and near unseen points ran at the point's own.
     - A node's onset samples, each curve probe and each near point run at the step of the Wc bisection they are read against. A near point runs again at half that step, then at a quarter and an eighth while two successive runs differ by more than a tenth of the allowance, and one whose runs never agree is undecided and fails its arc. The draw's points are a fixed case in tests/cases/, judged with each arc's 12 points through the same sign-off row, and an arc judged without them fails that row. A diagnostic run outside the repository on the CI build of commit 4b1c39c found that at the nearest node's step the point at 27.84 ps settles at 99.7 ps, while the prediction (106.9 ps) follows the run at the point's own step, so the channel's onset samples carried the same step error.
     - degradation.test: decided-tenth-allowance, ladder-tenth-each-step, ladder-stops-when-runs-agree, ladder-missing-result and ladder-garbled-width; refine.test: onset-samples-at-bisection-step, onset-rerun-after-new-bisection, unseen-near-at-bisection-step and unseen-undecided-near-fails-arc; review.test: the reader's failures, compare-review-near-bisected-again and compare-review-miss-unseen-pass; degradation.test: row-arc-without-review.
   * - R24
     - high
     - In the review's study of the refined 16 by 16 Wc grids of the two CI arcs, which left nodes out of 9 by 9 subsets and judged each against its own tolerance, bilinear interpolation put 29 to 34 % of the left-out nodes within tolerance, and the failing or2_2:A->X point at 36.8 tolerances. Where Wc bends, a bilinear grid needs a breakpoint at nearly every node.
     - Wc is read by a monotone cubic along each axis (Fritsch-Carlson, tensor product, linear axes) in every reader: prediction, unseen comparison, midpoint checks, old errors and filled nodes. It reads the cell and one node either side, and a failed side node narrows its window. The unseen draw still places its widths from the template's bilinear Wc, so that its points stay as drawn. At a sharp kink the cells beside the kink miss too, because the tangent there mixes both sides, so the grid reaches its limit with the kink in a wider cell than bilinear Wc gave.
     - degradation.test: wc-cubic-monotone-both-axes, wc-cubic-step-no-overshoot, wc-cubic-on-node, wc-cubic-two-nodes-bilinear, wc-cubic-outside-linear, wc-cubic-failed-side-node, wc-cubic-garbled-node, wc-bilinear-beside-cubic, and table-last-interval-both-axes against a hand calculation; refine.test: refine-kink-slew-only. In run E of Pulse Channels at tt, section 10, the cubic's Wc error is smaller than the bilinear one at the same nodes at 18 of the CI arcs' 24 near points; or2_2:A->X's point at 88.52 ps and 51.19 fF is 0.405 ps off against 1.060 ps.
   * - R27
     - high
     - The curve check at s = 0.1 ran at the point's default step. On nor2_1:A->Y at 60 ps and 13.9 fF (k = 43) the probe lies 0.85 to 1.5 ps above Wc, where a 0.2 ps shift of the pulse's own cancellation moves Wo by 3.4 to 4.4 ps, more than the check's threshold, so step error added breakpoints or hid a miss.
     - Each probe's pulses run at the step of the Wc bisection at its own point and again at half of it. A pulse whose two runs differ by more than a tenth of the allowance is undecided; a probe whose only misses are undecided neither passes nor adds a breakpoint, and the refinement report lists its pulses by arc and cell. A decided miss beside an undecided pulse still adds its breakpoint.
     - refine.test: probe-entries-tenth, probe-undecided-no-breakpoint, probe-state-decided-miss-counts and estimate-undecided-confirms-nothing.
   * - R28
     - high
     - nor2_1:A->Y at 60 ps and 13.9 fF, nearest unseen width u = 0.53 ps, Wo = 31.3 ps, allowance 2 ps: a Wc error just inside its tolerance moved Wo by 1.0 ps, a curve error just inside its check by another 1.0 ps, and the rerun was accepted within 0.5 ps, so a point could be 2.5 ps off while every check held.
     - The allowance is shared before any grid is refined: a third to the Wc error (the Wc tolerance), a third to the curve against its own bisected Wc (the curve probe's threshold), and a tenth to the agreement of a run with its rerun at half the step. The three shares are named settings of the refinement.
     - refine.test: shares-inside-sum-inside, with each part at 0.99 and 1.01 of its share, tolerance-by-hand and curve-miss-past-share.
   * - R29
     - medium
     - Wc nodes and midpoints were bisections without onset samples, so their tolerance rested on an interpolated k. On or2_2:A->X at 21 ps and 2.0 fF (Wc = 59.5 ps, k = 50) its own k gives 0.022 ps; a k of 7 gives 0.177 ps, and an error that size moves Wo by 7.1 ps.
     - Every Wc bisection, at a node, a cell centre or a curve probe, adds one run at u = 0.005 Wc at its own step and takes its tolerance from the k of that run. A node first bisected to the interpolated k's tolerance is bisected once more where its own is tighter, and a centre decided by two pulses is checked by two pulses again at the tighter distance. A node whose own run fails or never crosses has no k and is undecided. The refinement report lists each bisection's own and guessed k and tolerance.
     - refine.test: own-k-tolerance-inverse (unequal k in both orders), own-k-bisected-again (0.99 and 1.01 of the limit met), own-k-once-more-only, own-k-held-node-reads-k, own-k-failed-run, own-k-failed-deck, own-k-report, half-step-own-tolerance, half-step-no-own-k and centre-two-pulses; pulse.test: pulse-collect-each-keeps-others. On inv_1:A->Y with ``-limit 6`` the own-k runs were 211 of 1916 refinement transients (11 %), in a scratch run of commit 1691d41 pinned to two cores.
   * - R25
     - high
     - CI on 2 cores took 6511 s on commit a95e6c3 and 7072 s on caf1176 against the 60-minute limit, before the macro, the timed paths and the circuits add their runs, and the main job cost about 1,560 core-minutes at one corner.
     - The pulse method is cut by its own levers, each measured on the CI arcs by step: local growth of both grids (R26, R30), curve probes only where two estimates disagree (B22), a half-step check by two pulses (B19), the Illinois finish (B18), deck cuts per arc (B20), and the Wc grids refined before the curve grid (B21). The limit is not met yet.
     - The cost by step of runs A, B and C on the CI arcs, and the two-core run of ``.ci/run``, in Pulse Channels at tt, section 9, and of runs D and E in section 10, where the near region's changes (R23, R24, R27 to R29) and the centres decided by two pulses (B25) took the two-core run from 4500 to 6839 s; in section 11, the models' loading, own-k pulses inside the bisection deck and the probe ladder (B26, B27) on nor2_1:A->Y alone (runs F0 and F1) and the two-core run G on commit 7e1e400, 6392 s. The limit is still missed, and pending row ``ci_two_core_budget`` holds it.
   * - R26
     - high
     - On or2_2:A->X the curve samples at new nodes and the curve node bisections came to 5,075 to 6,264 transients, because every new curve breakpoint got a full set of samples along its whole line.
     - A new curve breakpoint is sampled only at its nodes inside the missed cells that asked for it. Its other nodes are filled with the weights of the sampled nodes that the grid before gave there, so every cell that touches no new sampled node predicts as before and keeps its check. The refinement report counts the nodes sampled and filled, and the comparison report predicts the unseen points from the curve grid of every round.
     - refine.test: curve-fill-keeps-untouched-cells, curve-fill-not-counted, curve-fill-channel-file, curve-fill-from-failed-channel, curve-fill-no-fault and curve-rounds-earlier-grid. In run C of Pulse Channels at tt, section 9, the curve grid's nodes, probes and samples took 20.0 and 32.3 core-minutes on nor2_1:A->Y and or2_2:A->X, against 35.4 and 68.9 in the main job on commit aa8996f.
   * - R30
     - medium
     - A node filled next to the outermost bisected node of a new Wc line can be 3 tolerances off while each neighbouring centre shows only 0.3 of it, so a point a quarter cell away sees 2.2 ps of output error.
     - The Wc grids start from the template. A new Wc line is bisected at the nodes that its missed cells read, then outward node by node until two successive nodes show an error of the old grid within their tolerance; the rest is filled from the old grid. The old error of every bisected node is reported, and every cell with a new bisected corner is checked again.
     - refine.test: wc-outward-two-within, wc-outward-stops-at-two, wc-outward-past-tolerance, wc-outward-failed-node and wc-outward-no-tolerance; the old errors in refine_tt.txt of each run. In run C the Wc grids of nor2_1:A->Y bisected 186 and 173 new nodes for high and low pulses and filled 45 and 58, those of or2_2:A->X 226 and 230 and filled 5 and 1, because a line whose old grid misses along its length is bisected whole.
   * - R31
     - medium
     - Every deck loaded the whole ``.lib tt`` section, which also parses the bipolar, diode, resistor, capacitor and legacy models, about 4.7 s of a core before its first transient. Run G's 222 pulse decks spent about 17 to 20 core-minutes loading models.
     - Decks include only the files of the corner's section that define the devices their netlist uses, found through each subcircuit's own instances, with the section's ``.param`` lines and every file of the section that defines no device. The list is read from the kit at run time and never copied. A device that no file of the section defines, a netlist instance whose model cannot be told from its line, a section line that is neither a parameter nor an include, and a corner with no section fail with a message that names them.
     - models.test: models-same-measures-six-cells (one static deck of each of the six cells, all 84 measures printed the same with the include as with the whole section), models-kit-fet-files, models-keeps-definers-and-parameters, models-binned-model-found-through-subcircuit, models-undefined-device, models-opaque-instance, models-no-section, models-stray-line, models-missing-include and models-missing-netlist. A deck of nor2_1 with no points loaded in 0.08 s of a core against 3.9 s with the whole section, three runs each on one core. Run J1 in Pulse Channels at tt, section 12.
   * - R32
     - high
     - On nor2_1:A->Y at 10 ps and 54.9 fF, low pulse (tolerance 0.56 ps), gear integration at the output edge's step of about 8 ps put Wc 3.0 ps off, and the half-step ladder ran to a quarter or an eighth of the step. A node whose half-step rerun agreed within 0.9 of its tolerance passed and could lie 1.2 tolerances from converged.
     - Each input ramp of the pulse and bisection decks is written as eight collinear PWL pieces, so that ngspice places a time point at every corner, and these decks integrate with the trapezoidal method at reltol 1e-4 and the present step rule. The choice comes from a convergence study of the 100 template nodes of both polarities of the two CI arcs against trapezoidal runs at a sixteenth of the step: gear with one piece, as before, was worst at 3.05 node tolerances (median 0.090), trapezoidal with eight pieces at 0.35 (median 0.038) for 15 % more core time a node. No choice down to a quarter of the step met a tenth of every node's tolerance, because the worst nodes (light loads, tolerances of 0.013 to 0.02 ps) hardly move with the step. A node's run at half the step must now agree with its run within a tenth of its tolerance, and one that does not goes down the ladder, whose runs are resolved to half that tenth. The static decks keep gear, one piece and reltol 1e-3, because the study measured Wc alone and the static tables moved by up to 1.6 % in delay under the new setting with no converged reference to say which is closer.
     - ramp.test: ramp-pieces-corners-on-ramp, ramp-pieces-same-waveform, ramp-pieces-narrow-pulse, ramp-pieces-text, ramp-pieces-static-deck, ramp-settings-checked, ramp-settings-garbled-method, ramp-settings-garbled-pieces, ramp-settings-garbled-reltol, ramp-settings-missing, ramp-settings-in-decks, ramp-settings-static-apart and ramp-point-reltol-garbled; idm.test: idm-step-factor and idm-step-factor-garbled; refine.test: half-step-ladder-tenth (0.99 and 1.01 tenths, the finer run above and below), half-step-ladder-finer-resolution and half-step-ends-just-past. The study is ``flows/convergence.tcl`` (Pulse Channels at tt, section 12). The nodes of the first refinement round were not run in it.
   * - R33
     - high
     - Curve probes bisected Wc at every probe, about three times the cost of a probe that reads Wc from the Wc grids, and took 6,868 of nor2_1:A->Y's 18,221 transients in the CI run on commit a4428ae. Reading Wc from the grid with pulses at s = 0.1 and 0.7 alone fails: on or2_2:A->X at 21 ps and 2.0 fF a grid Wc 6.3 tolerances off passes the pulse at s = 0.1 yet moves the output at u = 0.005 Wc by 2.0 to 2.25 times the bound.
     - Built and measured, then taken out again, so probes still bisect Wc at their own point. The probes that read the Wc grids (commits c80e35b and 24abac1, with the curve judged on the bisected Wc as well in 188ab5c) ran a pulse per polarity at u = 0.005 Wc beside s = 0.1 and 0.7, judged them against two thirds of the allowance and bisected Wc only where a pulse missed. On both CI arcs with the lighter model include (runs J2a and J2b) they cut the transients of the pulse method by 4 to 5 %, and or2_2:A->X then missed one of its 12 unseen points, 1.27 times the bound at 88.52 ps, 51.19 fF, high pulse of 174.6 ps (near), where it had held at 0.98. Its Wc grids were at 16 by 16 already and took none of the 94 to 257 probe misses that the bisected Wc gave them. A probe that reads the grids needs grids that hold (R34) before it can save cost without losing the arc.
     - Runs J2a and J2b in Pulse Channels at tt, section 12. The tests of those commits went out with them.
   * - R34
     - high
     - The 200 bisected high-pulse Wc nodes of nor2_1:A->Y in the CI run on commit a4428ae agree with converged runs within 0.55 of their tolerance (median 0.05), so the grids follow the surface and not noise. On converged 17 by 17 surfaces a 9 by 9 monotone cubic holds 83 % of held-out nodes on nor2_1:A->Y (worst 7.5 tolerances) and 50 % on or2_2:A->X (worst 434). The misses lie along the line where Wc equals the input ramp and along the bend between input-limited and output-limited cancellation.
     - Built for the Wc grids, which quarter each cell still missed at the breakpoint limit, down to three levels, and read Wc by a cubic with three-point tangents (R37). The curve grid does not follow the bends yet.
     - refine.test: refine-full-grid-quarters-missed-cell, refine-split-depth-limit; degradation.test: split-quarters-biquadratic-exact, tangents-three-point-quadratic. Pending row ``review_case_r34``.
   * - R36
     - high
     - Section 11 of the plan counted the measured levers as reaching the budget. At their most generous they take about 17 (models), 40 (probes) and 13 (half-step runs) core-minutes off run G's 146.9, which leaves at least 60 to 70, about twice the 30 budgeted, and a two-core CI run of 66 to 81 minutes.
     - Each lever was measured on the CI arcs before the next was taken. The model include took the core time a transient from 0.14 to 0.08 s at equal transients (R31). The trapezoidal method on ramps of eight pieces moved the transients by −8 and +1 % while the nodes came ten times closer to converged (R32). Probes that read the Wc grids saved 4 to 5 % of the transients and lost or2_2:A->X, so they were taken out (R33). The two-core CI run fell from 6392 to 5631 s, still past the budget, and the rest must come from grids that follow the bends (R34).
     - Runs J1 to J3 and K in Pulse Channels at tt, section 12; pending row ``ci_two_core_budget``.
   * - R37
     - high
     - Ten bend points: or2_2:A->X missed 20 times.
     - Split Wc cells; cells at the limit judged by the bound.
     - tests/cases/case_r37.txt; review.test: compare-limit-just-past-bound; run M3, Pulse Channels at tt, section 13.

2. Found While Building
-----------------------

The cases below were found in the project's own runs while the static and
pulse methods were built, and changed the design as the table states.

.. list-table::
   :header-rows: 1
   :widths: 5 8 36 33 18

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - B1
     - high
     - Magic 8.3.629 writes coupling capacitors in a different order on each run. The netlist text changed, so every cached deck missed, and ngspice's matrix order moved with it.
     - Capacitors are sorted and renumbered after extraction.
     - extract.test: extract-capacitor-order.
   * - B2
     - high
     - The static deck drove both edges in one transient. On xor2_1 B->X with A high the falling input came while inner nodes still moved, so the rise delay at 87.8 ps and 1.918 fF was 140.4 ps where sign-off measured 147.7 ps, 0.99 of the allowance.
     - Each edge is its own run from a settled operating point, at the same simulated time in all. The same point now gives 147.7 ps.
     - ``make check``, sign-off arcs check, and the long-pulse delay gate of ``fe_compare``.
   * - B3
     - medium
     - Loading the kit's models costs about as much as 40 short transients, and one deck an arc left buf_8's heavy points as the tail of every batch.
     - Decks are cut by estimated cost (time steps times netlist size) into about two a worker and run heaviest first. The cancellation search takes Illinois steps on the output's extreme while the bracket is wide.
     - pulse.test: pulse-rc-bisect-threshold and pulse-rc-bisect-step-limit; CI wall time in reports/static_tt.md.
   * - B4
     - medium
     - Unseen points drawn near cancellation took an interpolated cancellation width, which is empty wherever a template corner cancels below the domain start, so no point fell into the near region.
     - Each near point has its own cancellation width bisected in ngspice before its width is drawn.
     - ``make check``, comparison report compare_tt.txt.
   * - B5
     - medium
     - The Liberty timing group of maj3_1 holds the slowest side state, so the long-pulse delays of its faster side states lie up to several allowances below the Liberty table by design.
     - The gate compares long-pulse delays with the arc's own static tables. The ratio against the Liberty table is reported beside it.
     - ``make check``, ``fe_compare`` gate and compare_tt.txt.

   * - B6
     - high
     - xor2_1 B->X with A high keeps an inner node moving for many nanoseconds. At 10 ps and 0.5 fF the rise after a high pulse on B is 86.5, 88.1, 89.2 and 90.2 ps for pulses of 0.3, 1, 3 and 10 ns, against 93.8 ps from a settled state, so no affordable long pulse reaches δ∞ there.
     - None in the method: the Liberty keeps the settled, slower value. The arc's long-pulse delays miss the static tables, so the arc fails its verdict and stands on the pending list with both errors.
     - ``make check``, compare_tt.txt and pending row ``pulse:xor2_1:B->X[A]``.

   * - B7
     - high
     - ngspice substitutes a ``$`` value with six significant digits and prints with seven, so a 1.4 ns width was set to 0.01 ps and a bisection met in ngspice looked wider than its resolution in Tcl.
     - The bisection deck sets a width as the bracket's listed low end plus a small offset, both decks print with ``numdgt=15``, and the check of measured input crossings allows the six printed digits.
     - pulse.test: pulse-reduce-input-late-digits; idm.test: idm-cancel-width-wide.
   * - B8
     - medium
     - A nor2_1 bisection at a 0.25 ps step stopped with "timestep too small" at the very end of its window.
     - Every pulse and bisection window ends on a whole step past its stop time.
     - ``make check``, the refinement of the CI arcs.
   * - B9
     - high
     - A bisection that stopped at its step limit with its ends still 11 ps apart was taken as a cancellation width, because the deck's flag only says that the ends straddle it. Refining a node then left its finer resolution in the method's own setting for every later point.
     - A width is taken only from a bracket within the resolution that its point asked for, kept in the point itself.
     - idm.test: idm-cancel-width-wide; refine.test: refine-keeps-method-resolution.
   * - B10
     - high
     - The curve grid's check at s = 0.1 needs the midpoint's Wc to a few hundredths of a picosecond on a steep arc, so curve nodes and midpoints bisected to 0.1 ps made every cell miss.
     - Curve nodes and midpoints are bisected to a fifth of their own tolerance before the curve is judged, each from its old bracket or from the Wc that the grid expects there, and from the full bracket only where that does not hold.
     - refine.test: tolerance-by-hand; the refinement of all 16 arcs in the main job's report, reports/pulse_tt.md.

   * - B11
     - high
     - In the CI run on commit d7df03d, 7 low-pulse Wc nodes of nor2_1:A->Y at heavy loads stayed undecided, for example 895.66, 894.48 and 893.73 ps at the step, half and a quarter of it at 10 ps and 54.9 fF, against a tolerance of 0.556 ps. The differences shrink by about 0.64 a halving, so the next halving would agree within the tolerance.
     - A node that disagrees at a quarter of the step runs once more at an eighth, and is decided from the coarser of the first two successive runs that agree.
     - refine.test: half-step-eighth-decides and half-step-eighth-disagrees; the refine report of the CI run.
   * - B12
     - high
     - A pulse deck set its width by ``$`` substitution, which keeps six significant digits, so a long exp-channel pulse of 11218.55 ps at 1.5 ns slew ran as 11218.50 ps and its measured input crossing failed the check against its nominal instant. Near-cancellation samples of a nanosecond were off by up to 0.005 ps in the same way.
     - The pulse deck, like the bisection deck, sets a width as its six-digit part plus the remainder.
     - pulse.test: pulse-rc-long-width-exact, which fails on the old deck.
   * - B13
     - medium
     - At the limit of 16 breakpoints a grid took the wanted breakpoints in the string order of their values and refused the rest, so on or2_2:A->X the load interval 60.5 to 120.2 fF, where Wc jumps from about 195 to 415 ps, was refused while intervals of a few fF were split.
     - Breakpoints go in worst-missed cell first, so the limit refuses the least missed.
     - refine.test: grow-worst-first-at-limit.
   * - B14
     - high
     - A run of flows/ci.tcl on commit f1849cf with its core time split by step (8 cores, 47.6 min of wall time, 282 core-minutes) spent on or2_2:A->X 54.1 core-minutes bisecting curve probes, 24.9 on the Wc grids, which started at the limit on both axes from the refined curve grid, 17.6 bisecting curve nodes again after each refit, 16.9 on the half-step runs and 10.3 bisecting new curve nodes to 0.1 ps from the full bracket before bisecting them again to their tolerance. Nodes were bisected again whenever a refit moved k by a little, and the edges of missed cells were probed on grids that could take no breakpoint.
     - A new node bisection goes 1.2 times finer than a fifth of its tolerance and twenty tolerances of step, and a node done before holds while its resolution and step lie within the current tolerance's limits. A grid at the limit on both axes judges its cell centres but probes no edge. New curve nodes are bisected once, to the tolerance and from the Wc that the model before growth gives them. The comparison report gives each arc's core minutes by step.
     - refine.test: node-point-margin, node-holds-limits, node-holds-after-small-k-change, refine-full-grid-skips-edges, new-curve-nodes-from-model; runner.test: run-account-stages; the core minutes by step of the main job and of the two-core measurement in reports/pulse_tt.md, sections 3 and 7.

   * - B15
     - high
     - In the main job started on commit 25b5b85, the bisections of buf_8:A->X at 5 ns slew failed at six template points. The half-step check then asked the model for the tolerance of a Wc node beside them, which needs the failed channels, and the error ended the whole run.
     - A node whose tolerance the model cannot give stays undecided with its reason, so its arc misses and the other arcs go on.
     - refine.test: half-step-no-tolerance, which fails on the old check.
   * - B16
     - high
     - In the same job on commit b5bb804, the unseen points of buf_8:A->X took the Wc of their middle and long pulses from the 5 by 5 template, whose failed nodes ended the run. A near point whose own bisection failed would have ended it the same way.
     - Where the template's Wc cannot be interpolated, because one of its nodes failed, Wc is bisected at the point itself. A point whose bisection fails is not placed; it is a miss of both channels, and the arc's summary names it.
     - refine.test: unseen-nodes-held, unseen-failed-node and unseen-entry-not-placed; the buf_8:A->X row of the main job's report.
   * - B17
     - medium
     - A flow of buf_8:A->X alone on commit c78b894 stopped in the involution figures. At a template point every interpolation read all four corners of its interval, even those of weight zero, so a failed neighbour ended the run.
     - A corner of zero weight is left out of every interpolation, which gives the same values.
     - degradation.test: table-breakpoint-beside-failed-corner, which fails on the old weights.
   * - B18
     - medium
     - Regula falsi closes in on Wc from one end while the other stays put, so the search kept every trial a tenth of the span inside the bracket and halved its last 8 resolutions. In a measurement run outside the repository on commit caf1176, over 5 template points of nor2_1:A->Y and or2_2:A->X with both polarities, a bisection took 12.6 transients from the full bracket at 0.1 ps and 8.4 from a bracket of 2 % about Wc at 0.005 ps and a step of at most 0.6 ps.
     - Illinois steps run to the end. An estimate that moved by a tenth of the span or less since the last step is overshot towards the end that stayed, by that move and at least half a resolution, or is tried 0.99 resolutions from the moved end when it lies within a resolution of it. Other estimates keep the clamp, and halving below 8 resolutions. The same points then took 10.9 and 6.45 transients, and their widths agree with the old ones within the resolution.
     - pulse.test: pulse-bisect-finish-same-width, pulse-bisect-finish-fewer-trials, which fails on the old deck, pulse-bisect-finish-bracket-past-resolution and pulse-bisect-finish-flat-end.
   * - B19
     - high
     - The half-step check bisected every node again at half its step, from its bracket widened by two tolerances. On or2_2:A->X in the main job on commit aa8996f that was 16.2 of 91.9 core-minutes.
     - At half the step only the two pulses a tolerance either side of the node's Wc are run. When the narrower does not cross and the wider does, the node is decided; otherwise it is bisected again at half the step, then at a quarter and an eighth, as before.
     - refine.test: half-step-ends-agree, half-step-ends-disagree, half-step-ends-just-past, half-step-ends-missing and half-step-ends-garbled; pulse.test: pulse-rc-ends-only.
   * - B20
     - medium
     - Deck cuts shared one cost target across the arcs of a batch, so a change in one arc's points changed the decks of the others and missed their cache entries. The last invocation of the main job on commit aa8996f ran 11 half-step decks again for this reason.
     - Each arc of a pulse or bisection batch is cut into decks by its own cost and point count; one runner batch still runs every deck.
     - pulse.test: deck-cut-other-arc-unchanged, deck-cut-per-arc-counts and deck-cut-least-points-boundary.
   * - B21
     - high
     - With the Wc grids started from the template, flows/ci.tcl on commit 0c1e756 spent 16.9 and 29.8 core-minutes on the Wc grids of nor2_1:A->Y and or2_2:A->X, and its curve probes, each a Wc bisection from a bracket of 2 % about the guess, another 16.1 and 38.4.
     - The Wc grids are refined before the curve grid, so a curve probe or a new curve node bisects from a Wc that the refined grid gives, in a bracket of ten tolerances each side, at most 2 % of the guess and at least 0.2 ps. Bisections of the Wc refinement itself keep the bracket of 2 %, at least 1 ps: on commit 2ba9d81, which gave them the narrow bracket too, 224 of 414 in the first two rounds fell back to the full bracket, because a centre that misses lies many tolerances from its guess. The Wc nodes are held again to the tolerance of the refined curve grid before the half-step check.
     - refine.test: guess-bracket-tolerances. Runs B and C in Pulse Channels at tt, section 9.
   * - B22
     - medium
     - In the same run the probe selector's fixed share checked its estimate: of the agreeing cells probed by their place, 3 of 31 on nor2_1:A->Y and 3 of 27 on or2_2:A->X missed, so about one agreeing cell in ten that was passed over would have missed too.
     - A sampled agreeing cell that misses refutes the estimate of its arc for that round, and every other agreeing cell of that round is probed. The refinement report counts the sampled, missed and refuted cells.
     - refine.test: estimate-refuted-probes-rest, estimate-confirmed-skips-rest, estimate-ratio-share, probe-decision-rule, estimate-all-agree-fixed-share and estimate-linear-surface-agrees.
   * - B23
     - high
     - Bisection decks read each bracket end through ngspice's six-digit substitution, so a pulse asked at 1133.9034 ps ran at 1133.90 ps. A run of flows/ci.tcl on commit fe24c59 left 212 Wc nodes undecided, because the half-step check's two pulses did not run where it asked them.
     - Each end is passed as its six printed digits and the rest, as pulse decks pass their widths.
     - pulse.test: pulse-rc-ends-exact, which fails on the old deck.
   * - B24
     - high
     - A comment edited above ``corner_channel`` moved the context of the planted waveforms_exchanged fault, so the patch no longer applied and sign-off could not plant it.
     - The comment was put back, and a test applies every planted fault to the tree with ``git apply --check``.
     - degradation.test: fault-patches-apply, which fails on the edited comment.

   * - B25
     - medium
     - In the two-core run of ``.ci/run`` on commit 7e852fd the Wc grids took 48.1 of the pulse method's 101.4 core-minutes. Every cell centre was bisected in the same batch as the round's nodes, so its check read nodes still bisected at the template's resolution, and a centre that holds cost a whole bisection to learn only that it holds.
     - The round's nodes are bisected first. Each unchecked centre then runs two pulses a tolerance either side of the Wc that the grid's cubic gives there, in one deck that stops when they straddle Wc; only a centre whose pulses do not straddle it is bisected, from 2 % about the guess and then from the full bracket. The refinement report counts the centres that two pulses decided.
     - refine.test: centre-two-pulses, just inside and just past a tolerance on both sides, and bisect-brackets-wider-in-turn.

   * - B26
     - high
     - Loading the kit's models costs about 5.5 s of a core per deck, as much as 30 to 50 transients (a deck of no points, timed once on one core). Each arc's batch was cut into up to two decks a worker and at least 24 pulses or 4 bisections a deck, and every bisection read against a tolerance ran its own-k pulse in a batch of its own. On nor2_1:A->Y alone with FEINT_JOBS=6 the pulse method of commit 319f2a2 ran 555 decks, 17,251 transients, 97.8 core-minutes, so about half of its core time loaded models; the Wc nodes ran 1,260 bisections in 168 decks.
     - An arc is cut into no more decks than there are workers, and a deck holds at least 96 pulses or 24 bisections. A bisection read against a tolerance runs its own-k pulse at the end of its own deck, in the window of a pulse deck at the bisection's step, and the refinement reads its k from that run. The comparison report gives each arc's transients and decks by step beside its core minutes.
     - pulse.test: pulse-rc-own-run (the own-k pulse against a pulse deck's run of the same width and the RC's hand value), pulse-own-flag-garbled, pulse-own-run-crossings, pulse-own-fraction-garbled, deck-cut-per-arc-counts, deck-cut-least-points-boundary, deck-cut-other-arc-unchanged; refine.test: own-k-from-bisection-deck; report.test: step-tables-by-arc. The same flow on commit 3d55a42 ran 175 decks and 62.6 core-minutes (Pulse Channels at tt, section 11).

   * - B27
     - medium
     - A curve probe pulse whose runs at its bisection's step and at half of it differed by more than a tenth of the allowance was undecided. It neither passed nor added a breakpoint, and among the sampled agreeing cells it refuted the round's estimate as a miss does. On nor2_1:A->Y alone with FEINT_JOBS=6 on commit 319f2a2, 46 low-pulse probe pulses at s = 0.1 were undecided, at steps of 2 to 6 ps, and 175 agreeing cells were probed as refuted.
     - A probe pulse whose two runs disagree runs again at a quarter and then an eighth of the step, as near unseen points do, and is judged at the finest run once two successive runs agree. Only a pulse that never agrees stays undecided.
     - refine.test: probe-ladder-quarter-eighth, probe-ladder-tenth-at-quarter (just inside and just past a tenth, above and below), probe-ladder-missing-result, probe-ladder-garbled-width, probe-ladder-garbled-entries. On nor2_1:A->Y alone on commit 3d55a42, 91 probe pulses went to a quarter of the step, all were decided there and none stayed undecided. Decided misses still refuted the estimate in rounds 2 to 4, and 164 agreeing cells were probed as refuted.

3. Measured and Not Taken
-------------------------

Reading each corner's curve at an equal onset-normalised excess, k sqrt(u)/A,
in place of equal s, was tried once on the 128 midpoint pulses of the first
curve round of the CI arcs, in a diagnostic run outside the repository. It
left as many pulses past the bound (12 against 12 on nor2_1:A->Y, 12 against
13 on or2_2:A->X), so the curve is read at equal s as planned.

Running each curve probe at the step of its own Wc bisection, in place of the
point's own step, was tried once on the 16 template cells of nor2_1:A->Y, in a
diagnostic run outside the repository on commit 2fed058. The step of those
bisections was 1.2 times finer than the point's own. Fifteen of the centres
missed at both steps and one held at both, and 14 of the 16 misses moved by
less than 0.1 times half the bound (the largest move was from 4.63 to 6.61),
so the curve misses on this arc are not step error. The change was not kept as a cost cut; running every pulse read
against a Wc at that Wc's step is left to the near-region work.

4. Coverage
-----------

``make check`` runs the tcltest suite, CI's fixed sample ``flows/ci.tcl`` and
``signoff run signoff/feint.toml``. A row not built yet stands on the pending
list under its key, whose description carries the rule of the fix. A claim
that ``library.extracted`` is no key of the models kind did not hold, as
``signoff validate`` accepts it. Later changes to the architecture add rows.
