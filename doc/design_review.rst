Design review
=============

The table carries every finding of the review of the architecture (rows 1 to 25), the cases of the second review of the plan (rows 26 to 29), rows 32 to 34 of the review of the characterisation method after its first measured cost, and the cost finding itself (row 36). A row whose part is not built yet says so, and its part stands in ``signoff/pending``. Tests named ``module::name`` are unit tests run by ``cargo test --release``; files under ``tests/`` are integration tests run by the same command.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - Jitter-gain fits of total degree 3 on three levels of each parameter are rank deficient, so the grid residual hides a 14 % to 35 % error off the grid.
     - serious
     - Not built yet. The fits will take degree at most 2 in each three-level variable, centred and scaled variables, and refuse a design whose smallest singular value is below 1e-8 of the largest.
     - not built (pending ``nejit:jitter:fits``)
   * - 2
     - ``nejit sdc`` at a correlated depth of 8 or more extrapolates the cubic f^c into a negative uncertainty.
     - serious
     - Not built yet. Depths up to eight only, with g^u held and σ^c continued linearly past five, and an error for a deeper tree or a non-positive σ.
     - not built (pending ``nejit:sdc:fragment``)
   * - 3
     - Device tables cannot give gds of a PMOS at microvolts of VDS, and linear interpolation of subthreshold current is far off, so S_n and the table-solved output level are wrong near the rails.
     - serious
     - Not built yet. gm/W and gds/W tabulated directly, fine VDS steps below 0.1 V, logarithmic interpolation of currents below threshold, and the table model evaluated at ngspice's own operating point.
     - not built (pending ``nejit:devices:*``)
   * - 4
     - The SDC takes σ_jj off the grid from tables that the validation never used.
     - serious
     - Not built yet. A fitted σ_11 per mode that the validation runs through the same code path as the SDC.
     - not built (pending ``nejit:sdc:fragment``, ``nejit:jitter:model``)
   * - 5
     - ngspice prints "Dynamic gmin stepping failed" or "source stepping failed", exits 0 with every measure present, and the job would pass and be cached.
     - serious
     - The parser accepts only an allow-list of benign lines and fails on any warning, error form or unknown line. A failed parse keeps the job out of the cache.
     - ``parse::tests::convergence_failures_fail`` (both warnings from a real ngspice run), ``parse::tests::unknown_line_fails``, ``parse::tests::deck_faults_fail``, ``pool::tests::failed_run_keeps_folder_and_writes_no_entry``
   * - 6
     - Constraint tables cost far more than budgeted, so CI would overrun.
     - serious
     - Constraint tables start on four points an axis (0.0186, 0.174, 0.6408 and 2.5074 ns). A search brackets from an estimate on the table before refinement added its point, or from the limit of the point before it in its deck, proves the bracket by a passing and a failing trial and closes it to 0.25 ps by secant steps (row 33), finer than the 1 ps of the plan because at 1 ps the rounding of the limits set off refinement by itself. A deck holds four grid points or eight centres of one table. The CI sample is sg13g2_dfrbp_1 alone, of which CI simulates a fixed subset of the committed index afresh (row 29).
     - CI time by part, printed by ``.ci/run``; the cost by arc kind in ``reports/characterise_ss_125C_1v08.txt``
   * - 7
     - Refinement on axis midpoints at 3 % or 1.5 ps cannot hold 5 % or 2 ps at a cell's centre.
     - serious
     - Refinement looks at the centre of every grid cell against its bilinear estimate, with a bound of 2.5 % or 1 ps, for at most four rounds or 25 points an axis. A delay, slew or power centre is simulated, a constraint centre is tried twice (row 36), and the axis that explains a miss gains the midpoint (row 34). Pulse-width tables are refined along their one axis.
     - ``cells::grid::tests::*``, ``nejit check unseen`` in CI, sign-off's between-point items
   * - 8
     - Stage 1 of the jitter line was driven by a sharper edge than the stages behind it, so σ_11 understates the jitter a stage makes.
     - serious
     - Not built yet. A quiet stage 0 drives stage 1 through the same wire, and σ_33 must agree with σ_11 within 3 %.
     - not built (pending ``nejit:jitter:line``)
   * - 9
     - Correlated differential noise at 5 % pushes edge errors past half the period, so an edge sees the next noise level.
     - serious
     - Not built yet. The period keeps 3·Σσ_jj under a quarter period, and a run with a larger edge error or a short pulse at the flip-flop fails.
     - not built (pending ``nejit:jitter:gains/*``)
   * - 10
     - A CMN and DMN polarity swap in the mode table also swaps the static-sensitivity estimate, so the fault could not be caught.
     - serious
     - Not built yet. Each noisy run measures the correlation of its rails against the mode's physical definition, written in the check.
     - not built (pending ``nejit:faults:cmn_dmn_polarity``)
   * - 11
     - Setup uncertainty of k·σ_5 ignores that launch and capture edges see independent noise.
     - serious
     - Not built yet. Setup from the standard deviation of consecutive-edge differences, hold from σ_d, both definitions stated in the fragment.
     - not built (pending ``nejit:sdc:fragment``)
   * - 12
     - Run folders named by the key are shared by identical jobs, so logs interleave, and the cache fault would be caught or missed by scheduling.
     - serious
     - Equal keys are merged before dispatch, a key already running in another call is waited for, and every process has a run folder of its own. The cache fault's test characterises -40 C and then 125 C in sequence through one cache.
     - ``pool::tests::equal_decks_share_one_process``, ``pool::tests::concurrent_calls_share_one_process``, ``tests/cache_temperature.rs`` with the fault ``cache_key_temperature`` in ``signoff/stdcells.toml``
   * - 25
     - The last stage drives the flip-flop and makes jitter of another size, so equation (1) with σ_11 for every stage is 24 % low at stage 5 in CMN.
     - serious
     - Not built yet. A run with noise on the last stage alone gives σ_leaf for the leaf stage of any depth.
     - not built (pending ``nejit:jitter:model``)
   * - 13
     - The VDD coupling term of S_n used Cdd − Cgd, but PSP's intrinsic capacitances are not reciprocal.
     - minor
     - Not built yet. Cdd − Cdg, with Cdg tabulated.
     - not built (pending ``nejit:devices:transfer``)
   * - 14
     - The fifth stage drives the flip-flop's smaller CLK pin, not a clock-gate input.
     - minor
     - Not built yet. The last wire has C_int = r_f·C_in − C_FF.
     - not built (pending ``nejit:jitter:line``)
   * - 15
     - The diagonal and upper-triangle invariants only read back what the writer set.
     - minor
     - Not built yet. Written files are checked for 1 and 0, and the term above the diagonal is measured with noise on stage 3 alone.
     - not built (pending ``nejit:jitter:gains/*``)
   * - 16
     - Ten seeds of stratified, orthogonal noise leave the sampling error near zero and uncertain by about 24 %.
     - minor
     - Not built yet. 30 seeds, stratified and plain draws both, with intervals.
     - not built (pending ``nejit:jitter:sampling``)
   * - 17
     - The cache key missed the OSDI binaries, PDK_ROOT and nested includes.
     - minor
     - The key hashes the deck, every file it loads by ``.lib`` or ``.include`` followed through nested includes, the kit's ``.spiceinit``, the OSDI binaries it loads, PDK_ROOT and the ngspice version line.
     - ``pool::tests::nested_include_changes_key``, ``pool::tests::osdi_binary_changes_key``, ``pool::tests::pdk_root_changes_key``, ``pool::tests::temperature_changes_key``, ``pool::tests::missing_include_names_the_file``
   * - 18
     - Yosys cannot map a flip-flop, a latch and a clock gate onto one single-cell file, and "no warning" passes when nothing is mapped.
     - minor
     - All files of a corner are read together, and the mapped cells are counted by type against the counts the design implies.
     - ``nejit check mapping`` in CI, ``checks::mapping::tests::*``
   * - 19
     - "The shipped typical Liberty" could be read as the 1.5 V file, giving 1.35 V.
     - minor
     - The file is named (``sg13g2_stdcell_typ_1p20V_25C.lib``), and a missing file, a garbled ``nom_voltage`` or a nominal other than 1.2 V stops the run before anything is written.
     - ``kit::tests::another_nominal_is_an_error``, ``kit::tests::missing_or_garbled_nominal_is_an_error``, ``kit::tests::missing_nominal_library_is_an_error``
   * - 20
     - The jitter line took C_in and R_rep from the written Liberty, so a cell left out at a corner would break that corner's jitter tables.
     - minor
     - Not built yet. Own decks measure them and the table header records them.
     - not built (pending ``nejit:jitter:line``)
   * - 21
     - Side states that never switch the output would hit the failed-measure rule and abort the cell.
     - minor
     - A short pre-run at one grid point keeps only the states whose output swings, and each table point keeps the largest delay and the largest slew over those. The slew of the slowest delay's state was tried first and jumped by up to 14 % where two of sg13g2_dfrbp_1's clear states trade places. The pre-run measures peaks, which cannot fail.
     - ``tests/side_states.rs``, ``cells::tests::each_measure_takes_its_worst_state_in_either_order``
   * - 22
     - ngspice keeps every plot of a ``.control`` loop, and a large constraint deck on 8 workers nears the memory.
     - minor
     - Every transient of a sweep or search deck is followed by ``destroy all`` before the next.
     - ``cells::bench::tests::every_transient_of_a_sweep_frees_its_vectors``, ``cells::bench::tests::every_search_transient_frees_its_vectors``
   * - 23
     - The σ_11 comparison at 10 % with no floor fails for common-mode noise of a few ps.
     - minor
     - Not built yet. 10 % or 1 ps.
     - not built (pending ``nejit:jitter:model``)
   * - 24
     - Noise-free references, static sensitivities and stretched periods were left out of the budget.
     - minor
     - Not built yet. They are counted in the jitter budget.
     - not built (pending ``nejit:jitter:gains/*``)
   * - 26
     - Hold uncertainty k·σ_d counts the jitter of one branch only, while a hold check compares the same edge at two flip-flops on branches that part at the root.
     - serious
     - Not built yet. The rule stands in the pending row of the fragment: hold takes k·√2·σ_d for branches that part at the root, checked against the arrival difference of two independently noisy lines.
     - not built (pending ``nejit:sdc:fragment``)
   * - 27
     - A clock gate's GATE setup and hold searches accept an offset at which GCLK makes a runt pulse while the latch settles to the right value.
     - serious
     - The case held. Where GCLK must stay off, a trial fails when GCLK rises over 10 % of the supply; where it must pass, GCLK must reach 90 % in time. At slews of 18.6 ps the GATE falling setup limit is 77.2 ps with the runt bound and 58.0 ps with the stored value alone.
     - ``tests/review_cases.rs`` (``clock_gate_setup_keeps_runt_pulses_off_gclk``)
   * - 28
     - The minimum pulse width had no bound on output delay, so a width at which Q arrives late was accepted.
     - serious
     - The case held. Pulse-width searches end where the output delay is 5 % over its wide-pulse value or the value is lost, and the clock gate's must give a full-swing GCLK. For sg13g2_dfrbp_1's CLK high pulse at 18.6 ps the limit is 177.2 ps with the push-out bound and 171.2 ps with the stored value alone.
     - ``tests/review_cases.rs`` (``pulse_width_ends_where_the_output_is_pushed_out``)
   * - 29
     - Refinement of constraint tables does not fit the CI budget.
     - serious
     - The case held: refinement grew sg13g2_dfrbp_1's constraint tables far past the starting grid in the main job. Refinement stays in the main job. CI simulates afresh the four corners and the middle point of every committed table of sg13g2_dfrbp_1 (the ends and middle of a pulse-width table), keeps the committed values elsewhere (``nejit characterise --index-from lib --subset``), and sign-off's ``[[rebuilt]]`` entry compares that file with the committed one. The unseen-point check runs on it too.
     - CI time by part, printed by ``.ci/run``
   * - 30
     - After four rounds of refinement a table can keep grid centres over the centre bound of 2.5 % or 1 ps, so the plan's rule would leave the cell out although every such centre lies inside the 5 % or 2 ps of the unseen-point gate. In the run of ``reports/characterise_ss_125C_1v08.txt`` sg13g2_lgcp_1 kept two, both on GATE hold rise: −3.14 % (−2.82 ps) at 0.0574 ns and 0.0574 ns, and −2.61 % (−2.50 ps) at 0.1351 ns and 0.4074 ns. Both cells were split there in the last round and their centres were first seen in the round after it. sg13g2_dfrbp_1 kept none.
     - serious
     - A cell is left out when a centre lies past 5 % or 2 ps after refinement. A centre between the two bounds is listed with its error in the characterisation report and the cell is written. The unseen-point gate then judges the written tables. This departs from the plan, which leaves the cell out at the centre bound, and stands open until refinement closes the centres within the centre bound.
     - ``reports/characterise_ss_125C_1v08.txt``, ``nejit check unseen``
   * - 32
     - One relaxed run per related-pin slew and load would judge sg13g2_dfrbp_1's setup and hold rise on opposite Q edges (CLK to Q rise 0.4084 ns, fall 0.3819 ns at 0.3078 ns and 4.8 fF, more apart than the 20.4 ps push-out margin), and the latch's reference arc D to Q moves 398 ps over the D slews.
     - serious
     - A relaxed run is shared only within one table, whose reference arc, output edge and side state are fixed, by the related-pin slew (the load is the fixed search load), and for a pulse width by the pulse slew. The latch will add the constrained slew to the key, and is not built yet. The shared run takes the middle constrained slew of the index (0.6408 ns), because slow internal nodes carry the constrained edge's history into the relaxed delay: at ss_125C_1v08 the setup fall reference moved 0.09 ps between constrained slews of 0.1 ns and 2.5 ns at any time step, while the same run shifted by up to 0.05 ps from the time steps alone. Over constrained and related slews of 0.0186, 0.6408 and 2.5074 ns the shared run agreed with a run with the point's own constrained slew within 0.093 ps (setup rise), 0.089 ps (setup fall), 0.000 ps (hold, where D moves after the measured edge) and 0.033 ps (recovery).
     - ``tests/search_cells.rs`` (``the_shared_reference_equals_a_per_point_one``, bound 0.1 ps); the latch's part is not built (pending ``stdcells:liberty:*/present``)
   * - 33
     - Secant steps on a convex push-out curve keep landing on the passing side, so the failing end never moves, and stay-off arcs (removal, GATE falling) have no delay to step on.
     - serious
     - A trial returns a margin: the logarithm of the push-out over its bound, or of a gated output's peak over the runt level. The margin of an end that survives twice is halved (Illinois), the search halves where a trial lost the value, where the output switched fully or where the margin is off its scale, an estimate within 0.5 ps of an end is tried 0.25 ps from that end so that the last trial proves the unmoved side, and a search still open after 18 steps fails its point. On sg13g2_dfrbp_1's removal, whose output either stays or flips, the search halves throughout.
     - ``tests/search_model.rs`` (a convex push-out curve, a stay-off arc, a search that runs out of steps, a bracket that cannot be proved); the transients per point in the cost by arc kind of ``reports/characterise_ss_125C_1v08.txt``
   * - 34
     - Plain second differences on the kit's uneven index choose the wrong axis: on sg13g2_dfrbp_1's setup rise they gave +109 ps on the constrained axis, whose true midpoint miss was 4.9 ps, and −3 ps on the related axis, whose true miss was −8.0 ps.
     - serious
     - Each axis is ranked by its divided second difference, averaged over the point triples that hold the cell and over the cell's two edges, times the cell width squared over 8, which is the part of the centre error that the axis explains. The larger is split, and the other too only where a quarter of the first part plus the second part would still miss. A full axis stops growing, the larger errors first, while the other goes on.
     - ``cells::grid::tests::the_axis_that_explains_the_miss_is_split`` (a quadratic on the uneven index, the larger curvature on each axis in turn), ``cells::grid::tests::both_axes_split_where_one_split_is_not_enough``, ``cells::grid::tests::a_full_axis_stops_growing_and_the_other_goes_on``, ``cells::grid::tests::a_bend_in_slew_splits_the_slew_axis_alone``
   * - 36
     - The first cells cost 20,458 s (sg13g2_dfrbp_1) and 5,969 s (sg13g2_lgcp_1) of ngspice CPU at ss_125C_1v08, 89 % of it in about 2,870 constraint searches for sg13g2_dfrbp_1 at 9 to 13 transients each, so the six cells at three corners would take over 100 CPU-hours.
     - serious
     - The case held: the commit that wrote the first cells, rerun from an empty cache with per-job records added, took 24,216 s and 7,473 s on this project's machine and wrote both libraries byte for byte as committed. A constraint centre is now tried at its estimate plus and minus a bound of 2.5/102.5 of the estimate (at least 1 ps) and searched in full only when that fails, refinement splits the axis that explains a miss (row 34), a search steps by secant on a margin (row 33), grid points added by refinement start from a bracket of four centre bounds around their estimate, and a table's points share one relaxed run for each related-pin slew (row 32). From an empty cache sg13g2_dfrbp_1 took 4,777 s and sg13g2_lgcp_1 1,219 s, against targets of 5,000 s and 1,500 s, with 588 of 702 and 384 of 472 setup and hold centres accepted on two trials.
     - ``reports/characterise_ss_125C_1v08.txt`` (cost by arc kind), ``reports/search_cost_ss_125C_1v08.txt`` (before and after); ``tests/search_cells.rs`` (``two_trials_on_a_setup_arc``, ``two_trials_on_a_hold_arc``: accepted, rejected, and lost on both trials), ``tests/search_model.rs`` (``a_centre_just_inside_the_bound_is_accepted_and_one_just_past_it_is_searched``), ``cells::grid::tests::a_centre_within_the_acceptance_bound_never_misses``
