Design review
=============

The table carries every finding of the review of the architecture (rows 1 to 25), the cases of the second review of the plan (rows 26 to 29), rows 31 to 35 of the review of the characterisation method after its first measured cost, the cost finding itself (row 36), the cases of the audit of the first cells (rows 37 to 42) what the second simulations of that audit found (rows 43 to 50), the cases met while the latch, the scan clock gate and the scan and set-reset flip-flops were added (rows 51 to 62), those of the cold corner and the main job (rows 63 to 70), those of the 150 C corner, the timing session of three corners and the benchmark (rows 71 to 76), those of the written files used beside the kit's library (rows 77 to 81), those of the bad inputs of the third review (rows 82 to 90), the start of the constraint decks (row 91), two conditions of the written tables that the README left unstated (row 92), and a constraint limit that depends on its start (row 93). A row whose part is not built yet says so, and its part stands in ``signoff/pending``. Tests named ``module::name`` are unit tests run by ``cargo test --release``; files under ``tests/`` are integration tests run by the same command.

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
     - A short pre-run at one grid point keeps only the states whose output swings, and each table point keeps the largest delay and the largest slew over those. The slew of the slowest delay's state was tried first, and its table jumped where two of sg13g2_dfrbp_1's clear states trade places. The pre-run measures peaks, which cannot fail.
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
   * - 31
     - The own constraint check at the written limit ±1 ps, run off the grid, fails a table that the gate accepts: sg13g2_dfrbp_1's recovery at 1.1074 ns and 2.1574 ns is −9.19 ps from ngspice and within 5 % or 2 ps, so the written limit plus 1 ps is still 8 ps short.
     - serious
     - ``nejit check constraints`` runs at the middle grid point of every constraint table (index[len/2] on each axis, which CI's subset rebuild simulates afresh), where the written value is a search result closed to 0.25 ps, in a deck of its own with the characteriser's definitions written anew. Off the grid the unseen-point check holds the table. On the committed library 15 of 15 tables meet the definition at +1 ps and miss it at −1 ps.
     - ``reports/constraints_ss_125C_1v08.txt``, ``nejit check constraints`` in CI on ``build/lib``, ``tests/constraint_check.rs``, ``checks::constraints::tests::*``
   * - 32
     - One relaxed run per related-pin slew and load would judge sg13g2_dfrbp_1's setup and hold rise on opposite Q edges (CLK to Q rise 0.4084 ns, fall 0.3819 ns at 0.3078 ns and 4.8 fF, more apart than the 20.4 ps push-out margin), and the latch's reference arc D to Q moves 398 ps over the D slews.
     - serious
     - A relaxed run is shared only within one table, whose reference arc, output edge and side state are fixed, by the related-pin slew (the load is the fixed search load), and for a pulse width by the pulse slew. The latch will add the constrained slew to the key, and is not built yet. The shared run takes the middle constrained slew of the index (0.6408 ns), because slow internal nodes carry the constrained edge's history into the relaxed delay. Over constrained and related slews of 0.0186, 0.6408 and 2.5074 ns the shared run agreed with a run with the point's own constrained slew within 0.093 ps (setup rise), 0.089 ps (setup fall), 0.000 ps (hold, where D moves after the measured edge) and 0.033 ps (recovery).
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
   * - 35
     - A DC operating point cannot set the stored state of a still flip-flop, so the leakage cross-check returns one state for both ``when`` conditions that differ by 34 % (2349.5 pW and 3152.4 pW).
     - serious
     - The power check sets each state by a transient, gives every internal node and output at its end to the ``.op`` through ``.nodeset``, and requires the outputs of the operating point to sit on the rails that the ``when`` gives before it compares the power. The two stored states of sg13g2_dfrbp_1 with its inputs low come out at 2364.6 pW and 3143.8 pW, each equal to its row of the committed library.
     - ``tests/power_check.rs`` (``the_two_stored_states_of_dfrbp_1_come_out_apart``), the fault ``power_no_nodeset``, ``reports/power_ss_125C_1v08.txt``
   * - 36
     - The first cells cost 20,458 s (sg13g2_dfrbp_1) and 5,969 s (sg13g2_lgcp_1) of ngspice CPU at ss_125C_1v08, 89 % of it in about 2,870 constraint searches for sg13g2_dfrbp_1 at 9 to 13 transients each, so the six cells at three corners would take over 100 CPU-hours.
     - serious
     - The case held: the commit that wrote the first cells, rerun from an empty cache with per-job records added, took 24,216 s and 7,473 s on this project's machine and wrote both libraries byte for byte as committed. A constraint centre is now tried at its estimate plus and minus a bound of 2.5/102.5 of the estimate (at least 1 ps) and searched in full only when that fails, refinement splits the axis that explains a miss (row 34), a search steps by secant on a margin (row 33), grid points added by refinement start from a bracket of four centre bounds around their estimate, and a table's points share one relaxed run for each related-pin slew (row 32). From an empty cache sg13g2_dfrbp_1 took 4,777 s and sg13g2_lgcp_1 1,219 s, against targets of 5,000 s and 1,500 s, with 588 of 702 and 384 of 472 setup and hold centres accepted on two trials (``reports/characterise_ss_125C_1v08.txt`` at commit 0177d78). The library as committed now, with the power states and windows of rows 43 to 48, took 2,305 s and 806 s from an empty cache with the same searches and the same transients per search, on a host that ran each transient faster (``reports/characterise_ss_125C_1v08.txt``).
     - ``reports/characterise_ss_125C_1v08.txt`` (cost by arc kind), ``reports/search_cost_ss_125C_1v08.txt`` (before and after); ``tests/search_cells.rs`` (``two_trials_on_a_setup_arc``, ``two_trials_on_a_hold_arc``: accepted, rejected, and lost on both trials), ``tests/search_model.rs`` (``a_centre_just_inside_the_bound_is_accepted_and_one_just_past_it_is_searched``), ``cells::grid::tests::a_centre_within_the_acceptance_bound_never_misses``
   * - 37
     - Every setup, hold and recovery limit doubled in the search code (``2.0 * limit``): all 77 tests and the review cases passed, because ``nejit check unseen`` gets its fresh values through the same search code.
     - serious
     - ``nejit check constraints`` simulates every constraint kind again without the search code (row 31). A limit doubled at the checked point still meets the definition at the limit minus 1 ps and fails.
     - ``tests/constraint_check.rs`` (``a_doubled_setup_table_fails_on_its_value`` on ``tests/cases/constraints/sg13g2_dfrbp_1_setup_doubled.lib``, ``a_searched_limit_meets_the_check``, the garbled, missing and unknown tables), the fault ``search_limit_doubled``
   * - 38
     - The rise pin capacitance doubled in a copy of the library: all tests passed, and sign-off compares pin capacitance only within a factor of 1.35.
     - serious
     - ``nejit check capacitance`` drives every input from an ideal step through 10 kohm in a deck of its own and takes the charge from the resistor's voltage, rise and fall apart, against the written values within 10 %. On the committed library the largest difference is −2.81 % (GATE rise of sg13g2_lgcp_1). A copy with GATE's rise capacitance doubled fails it, and so does the characteriser's own value doubled by a planted fault.
     - ``tests/capacitance_check.rs`` (``tests/cases/capacitance/``), the fault ``pin_capacitance_doubled``, ``reports/capacitance_ss_125C_1v08.txt``, the check in CI
   * - 39
     - Leakage halved, and the rise and fall energy of the quiet inputs swapped, in a copy of the library: all tests passed, and sign-off compares leakage within a factor of 1.35 and energy only as each pin's rise plus fall.
     - serious
     - ``nejit check power`` simulates every internal power group at the middle grid point of its table, rise and fall apart, within 2 % or 0.1 fJ, and every leakage state by a DC operating point within 3 % (row 35). Every group's rise and fall lie far enough apart at that point that a swap fails. On the committed library 94 of 94 figures pass.
     - ``tests/power_check.rs`` (``halved_leakage_fails_every_state``, ``the_quiet_inputs_are_told_apart_by_edge`` on the copies in ``tests/cases/power/``, ``a_value_just_past_each_bound_fails``, hand calculations of a resistor across the supply and a capacitor on an input), the faults ``power_rise_table_for_both_edges`` and ``power_no_nodeset``, ``reports/power_ss_125C_1v08.txt``
   * - 40
     - ``function : "IQ"`` and ``"IQN"`` swapped in a copy of sg13g2_dfrbp_1.lib: ``nejit check mapping`` passed, with bank_b driven from Q_N.
     - serious
     - ``dfflibmap`` takes a flip-flop's output from the pin whose function is ``IQ``, so the swapped copy maps consistently and a proof on its own functions passes too (it was proved at induction length 1). The check now proves the mapped netlist equal to the design on the cells' Liberty behaviour, and traces each cell's kit netlist in ngspice over four fixed-seed Euler tours of its input cube, which the Liberty model must explain. The swapped copy fails at its second event (RESET_B falls: Q = 0, Q_N = 1).
     - ``tests/mapping_function.rs``, ``checks::mapping::tests::*``, ``checks::behaviour::tests::*``, the fault ``trace_outputs_free``, ``reports/mapping_ss_125C_1v08.txt``
   * - 41
     - The unproved-bracket, unclosed-bracket and leave-out gates disabled in a copy: all tests passed.
     - serious
     - At the commit of that audit either search gate disabled alone already failed ``tests/search_model.rs``, but the width gate accepted brackets up to 0.2525 ps and no test reached the leave-out gate. A failed search is now a typed failure that names its gate, a bracket counts as closed only at the search deck's own width of 0.25 ps, and any gate failure leaves its cell out while the other cells are written and the run ends non-zero. ``--pending`` writes the left-out cell's row with its measured error.
     - ``tests/search_gates.rs`` (ngspice logs of an unproved bracket at the floor and never passing, 0.2503 ps, out of steps, 0.2502 ps and 0.25 ps), ``tests/left_out.rs``, ``cells::gate::tests``, ``pending::tests``, the faults ``unproved_bracket``, ``unclosed_bracket`` and ``leave_out_gate``
   * - 42
     - A one-axis table with ``values ("1, 2", "3, 4")`` on four index points: the Liberty reader accepted it as four values.
     - minor
     - Each index must be one string. A one-axis table must hold one row as long as index_1, and a two-axis table one row for each point of index_1, each as long as index_2, and a row count that fits only transposed is named so. A square table written transposed still reads, which no reader can tell from its text.
     - ``liberty::tests::*``, ``tests/written_liberty.rs`` (``every_committed_table_fits_its_index``)
   * - 43
     - Each input pin had one internal power group in one state, so a power tool found none in the others, and a default group with no ``when`` is counted by OpenSTA 3.1.0 at a duty of 1 on top of the ``when`` groups (``sta/input_power.tcl`` on sg13g2_dfrbp_1 written with ``--no-refine`` at commit 69c06c7, which added such a group: 2.507 µW).
     - serious
     - No default group. Every reachable state of the other inputs and the stored value has a ``when`` group. An edge that switches an output, whose energy the output's arc carries, or that cannot occur in the state is a scalar 0, and the other edge is simulated in that state. OpenSTA gives 1.234 µW for the committed sg13g2_dfrbp_1 under ``sta/input_power.tcl``. OpenSTA still holds ``int_GATE`` at 0 and multiplies the duties of Q and Q_N as if they were independent, so some states are weighted wrongly there; that is OpenSTA's reading of the ``when``.
     - ``cells::ff::tests``, ``cells::icg::tests`` (states and edge classes against lists worked out by hand), ``tests/written_liberty.rs`` (``input_power_states_are_exactly_the_enumerated_ones``), ``tests/power_states.rs``, ``sta/input_power.tcl`` run on ``lib/``
   * - 44
     - The clock arc of sg13g2_dfrbp_1 read its leakage 0.4 ns after the RESET_B release, where the supply still drew 230 nA against 10 nA from 1.0 ns on, so its energies came out 2.2 % low (20.187 fJ against 20.637 fJ at 0.6408 ns and 0.039 pF, ``reports/power_ss_125C_1v08.txt`` at commit 6a78988).
     - minor
     - Found by ``nejit check power``. The quiet window of the clock arc lies at 1.2 ns to 1.5 ns, and the table now agrees within 0.14 %.
     - ``reports/power_ss_125C_1v08.txt`` (Q and Q_N from CLK), the power check in CI
   * - 45
     - The leakage of sg13g2_lgcp_1 with CLK, GATE and GCLK high came out 5.5 % low (1808.2 pW against 1914.5 pW), because a node floats between two PMOS that are off and was still moving when the power was read at 2 µs (``reports/power_ss_125C_1v08.txt`` at commit 6a78988).
     - minor
     - Found by ``nejit check power``. Leakage is read 200 µs after the state is set and must agree with the read at 100 µs within 0.5 %, or the characterisation fails; every leakage row now agrees with the operating point within 0.01 %.
     - ``cells::leakage_tests::*``, ``reports/power_ss_125C_1v08.txt``
   * - 46
     - An energy window of one settling time after an output edge misses the tail of a swing into a large load: sg13g2_dfrbp_1's CLK to Q energy into 0.3 pF came out 17.45 fJ over one settling time against 21.07 fJ over two and 21.03 fJ over four. The clear arc, when its energy was first added, read its leakage 0.3 ns after the last setting edge, while Q still settled into its load.
     - serious
     - Every energy window after an output edge lasts two settling times, and the clear arc's quiet window starts 2.1 ns plus 40 ns/pF after the last setting edge. The power check's one point per table lies at 0.039 pF and would not catch this class.
     - ``tests/energy_window.rs``, ``cells::ff::tests`` (the clear arc's windows)
   * - 47
     - The first toggle of an input after its state was set draws charge into a floating node, so the characteriser and the power check disagreed on the GATE fall of sg13g2_lgcp_1 with its latch holding 1 by 13 % (1.507 fJ written after an earlier toggle against 1.740 fJ for the first fall, ``reports/power_ss_125C_1v08.txt`` at commit 09e3bfe), depending on the history each had given the state.
     - minor
     - Both measure an edge that moves no output after one toggle of its pin there and back in the same state. The pin capacitance, taken from the same runs, moved with it (CLK of sg13g2_dfrbp_1 from 3.617 and 3.606 fF to 3.552 fF, against 3.557 fF from the resistor deck).
     - ``reports/power_ss_125C_1v08.txt``, ``reports/capacitance_ss_125C_1v08.txt``
   * - 48
     - The clear energy of sg13g2_dfrbp_1 depends on CLK and D: with both low the master already holds 0, and the other three states draw 34 % to 58 % more over the grid (the four groups of ``lib/ss_125C_1v08/sg13g2_dfrbp_1.lib``), while one table from the first state stood for all four.
     - minor
     - One internal power group for each level of CLK and D on Q (fall) and Q_N (rise), related to RESET_B, each simulated in its state.
     - ``tests/written_liberty.rs`` (``clear_and_preset_arcs_carry_internal_power``), ``reports/power_ss_125C_1v08.txt`` (Q and Q_N from RESET_B)
   * - 49
     - The written pin capacitance (charge over the swing) lay 35 % to 40 % above the kit's slow_1p08V_125C values, and OpenSTA's arrival at the clock gate's output was +6.87 % over ngspice.
     - serious
     - The capacitance check gives both definitions. The path design grew to two levels of clock gating, four flip-flops and parasitics on every net, each SPEF node one capacitor on one ngspice node. Under the charge the worst endpoint is +5.39 % (ff1/CLK rise), icg1/GCLK +5.32 % and +4.35 %, icg2/GCLK +0.96 % and +0.66 %. Under the effective capacitance of the 50 % delay icg1/GCLK comes to +0.44 % and −0.23 %, but icg2/GCLK to −4.49 % and −5.02 % and the data endpoints to −6.36 %. The charge is kept: the smaller worst error over the path, and sign-off's own definition, which D of sg13g2_dfrbp_1 would miss by more than its factor of 1.35 under the effective value (1.630 against 1.050 fF).
     - ``reports/capacitance_ss_125C_1v08.txt``, ``reports/paths_ss_125C_1v08.txt`` and ``reports/paths_effective_ss_125C_1v08.txt`` at commit d8836df (the path design before the latch and the scan path), ``checks::paths::tests::every_node_of_the_circuit_is_counted_once``
   * - 50
     - On the flattest push-out curves the time grid moves a constraint's crossing by more than 1 ps: at a largest time step of 10 ps one table of 15 misses its ±1 ps, and at 2 ps three miss and one is undecided.
     - minor
     - None. The search and the constraint check both take steps of at most 50 ps, so the written limits carry about 1 ps to 2 ps of numerical spread on those tables, where it moves the clock-to-output delay by less than 0.1 %.
     - ``reports/constraints_10ps_ss_125C_1v08.txt``, ``reports/constraints_2ps_ss_125C_1v08.txt``
   * - 51
     - The procedures were chosen by matching the cell's name, and any cell other than sg13g2_dfrbp_1 fell to the clock-gate code; the writer and the procedures imported each other.
     - serious
     - Each cell has a description under ``cells/`` (kind, ports in netlist order with roles and senses, Liberty function), checked against the kit netlist's pin order; the procedures are chosen by kind, and the result types live in ``src/library.rs``. The flip-flop decks of sg13g2_dfrbp_2 ran again with the new code on a warm cache with no ngspice run and an identical Liberty file.
     - ``description::tests::*``, ``liberty::tests::groups_and_pins_follow_the_description``, fault ``description_pin_order_as_a_set``
   * - 52
     - With RESET_B and SET_B both low sg13g2_sdfbbp_1 holds Q high and Q_N low, so RESET_B falling under a low SET_B moves nothing; a clear arc without a ``when`` would promise a transition that never occurs.
     - serious
     - The characteriser simulates both asserted from either stored value, writes ``clear_preset_var1 : H`` and ``clear_preset_var2 : L`` from it, and gives the RESET_B arcs ``when : "SET_B"``. A pair that differs between the stored values, or an output between the rails, is an error. A cell whose clear wins is refused, as no arc form is written for it.
     - ``tests/clear_preset.rs``, ``cells::ff::tests::clear_and_preset_follow_the_simulated_winner``, fault ``clear_preset_var_from_q``
   * - 53
     - A ``non_seq_setup_rising`` of SET_B against RESET_B judged by a 5 % push-out of the SET_B to Q delay alone passes offsets at which the clear is lost: near the limit Q falls through 50 % and returns high, and in a probe deck run by hand (not committed) with CLK low the push-out reached 5 % about 19 ps after the last offset at which Q ended low.
     - serious
     - The search needs both the push-out within 5 % and Q low at the end. The hold side judges Q's high level, which must stay within 10 % of the supply.
     - ``nejit check constraints`` on the non_seq tables, ``nejit check unseen``
   * - 54
     - Yosys 0.69 cannot infer a flop with both an asynchronous set and reset from SystemVerilog (slang stops at "multiple asynchronous loads"), ``dfflibmap`` takes no cell whose ``next_state`` is an expression, and ``clockgate -liberty`` ties a test pin low.
     - minor
     - The scan flop is an instance in the mapping design, replaced by its RTL for the proof (``tests/cases/mapping/twins.v``); a clock gate whose enable is an OR is replaced by sg13g2_slgcp_1 with ``synth/test_enable.v``. Behaviour with both clear and preset follows ``clear_preset_var1`` and ``clear_preset_var2``.
     - ``tests/mapping_function.rs``, ``reports/mapping_ss_125C_1v08.txt``
   * - 55
     - The GATE to Q energy of sg13g2_dlhq_1 subtracts slightly too much leakage (about 1 % at 0.3 pF): D rising while GATE is low pushes a floating internal node below ground, and the current read in the quiet window 1.1 ns after the last setting edge is still recovering.
     - minor
     - None yet. The power check at its one point per table finds the group within its bound.
     - ``reports/power_ss_125C_1v08.txt``
   * - 56
     - The scan flop's clear and preset energies stood in one group for each level of CLK and D with the scan pins low; states with SCE or SCD high on the RESET_B and SET_B arcs had no group, and ``tests/written_liberty.rs`` (``clear_and_preset_arcs_carry_internal_power``) failed CI on it. That test wanted a group for every state of the other inputs, 32 for this cell, also where SET_B is low and RESET_B falling moves no output (its energy stands in RESET_B's own input groups).
     - minor
     - Fixed. The clear's energy stands in the 16 states with SET_B high and the preset's in all 32. Each state takes the tables of the state that passes the same level to the master latch (the scan pins low and D at the selected level); the characteriser simulates every state at two points (0.3294 ns with 0.0648 pF, 2.5074 ns with 1 fF) and refuses the cell if one stands more than 1 % or 0.05 fJ from its class. In the run of the committed report the farthest was −0.41 % (RESET_B, CLK=0 D=1 SCD=0 SCE=1 against CLK=0 D=0). The test now reads from the ff group the states in which the arc moves Q.
     - ``tests/written_liberty.rs``, ``reports/characterise_scan_ss_125C_1v08.txt``, ``reports/power_ss_125C_1v08.txt``
   * - 57
     - With RESET_B held low, SET_B falling still sets Q and SET_B rising lets the clear take Q low. The first, taken as a side state of the preset arcs, made Q_N's fall slew 12.2 % slower than every state that sign-off takes for the arc, between grid points at the largest slews (sign-off's arcs item ``slew/SET_B-Q_N/fall/between``, on an earlier file).
     - minor
     - The SET_B arcs are timed with RESET_B released and carry ``when : "RESET_B"``, as the RESET_B arcs carry ``when : "SET_B"``. Neither event under a held RESET_B has a timing arc; the release race stands in the ``non_seq`` tables. Their energies are written: the SET_B power groups with RESET_B low carry SET_B falling on Q's rise and SET_B rising on Q's fall (and the reverse on Q_N), each simulated with both pins held from the start (row 56, row 61).
     - ``tests/clear_preset.rs``, sign-off's arcs check
   * - 58
     - The trial of SET_B removal and of the non_seq hold measured Q's lowest point into a vector named ``low``, in which the search deck keeps its bracket, so every trial moved the bracket to 1.08 V and no search closed: sg13g2_sdfbbp_1 would have been left out (found by the constraint check's author, who searched every sdfbbp table by hand at one grid point).
     - serious
     - The trial measures ``trough``. A test reads every trial and reference line of the six cells' searches and fails on any vector that the search deck assigns itself.
     - ``tests/search_names.rs``, fault ``trial_named_low``
   * - 59
     - The first power state of an input gives its pin capacitance and must toggle both ways, but SET_B's first state held Q low, where SET_B falling sets Q, so the pin procedure stopped with an error.
     - serious
     - The first state of each flip-flop input is the first that toggles both ways; for SET_B it holds Q high. The order of every other input's states is unchanged.
     - ``cells::ff::tests::scan_states_name_every_pin_in_netlist_order``
   * - 60
     - Four CLK fall groups of sg13g2_sdfbbp_1, with CLK high, Q low and the selected data input high (the master takes a 1 as CLK falls), came out 2.40 % to 2.55 % below the power check at 0.3294 ns (15.567 to 15.587 fJ written against 15.968 to 15.977 fJ), past its 2 % or 0.1 fJ. The characteriser loads Q low by a clock edge and then moves the data with CLK high, while the check's shortest edge path from all inputs low raised CLK and the data with RESET_B and SET_B both low and reached Q low by releasing SET_B, so the master latch held another value behind the same pin levels. A window of 2.5 ns after the edge (15.51 fJ) or 3 ns more settling (15.61 fJ) in the characteriser's deck did not close the gap (by-hand runs, not committed).
     - serious
     - The check's paths start after the preset pin and then the clear pin are released, as a circuit leaves reset and as the characteriser sets its states. All 661 figures of sg13g2_sdfbbp_1 then pass.
     - ``reports/power_ss_125C_1v08.txt``, ``tests/power_check.rs``
   * - 61
     - The power check set a state with RESET_B low by releasing both asynchronous pins and asserting RESET_B again, 3 ns before the event. In sg13g2_sdfbbp_1 that edge leaves a slowly decaying supply current (about 60 nA 1 ns after, 16 nA after 10 ns, 6 nA after 40 ns), so the check's quiet window held no static level; the new SET_B groups under RESET_B low came out 2.0 % to 2.14 % over the check at 0.6408 ns and 0.039 pF. With the event 47.5 ns after that edge the check's deck gave 25.87 fJ against 25.64 fJ at 3 ns (by-hand runs, not committed).
     - serious
     - The check's path to a state keeps the asynchronous pins that the state holds asserted low from the start and releases only the others, as the characteriser's decks hold them; the paths of states with both pins released are unchanged. All 1,066 figures of the six files pass.
     - ``reports/power_ss_125C_1v08.txt``, ``tests/power_check.rs``
   * - 62
     - CI on 2 cores took 3,590 s, past the 45 minutes of its budget and near the hour it may take (a clean-clone ``.ci/run`` of cc4b348 pinned to two cores while a characterisation ran on the other six). The tests took 2,211 s of it, and ``tests/power_check.rs`` alone 1,463 s, most of it the power check of the six committed files at ss_125C_1v08 (1,066 figures). Sign-off took 909 s, its twelve faults 798 s.
     - serious
     - CI checks the energy of the CI sample afresh, as it already did for the unseen points. The committed power report names every file it checked with its sha256 (``# checked`` lines), and ``the_committed_report_covers_every_committed_library`` fails when a committed file is not in it, differs from the file checked, or the report does not pass whole. A change of the characteriser shows in the CI sample; a change of a committed file needs its report made again. The tests of the power and constraint checks keep their results in the project's ``build/`` cache as the check commands do, so that a deck that several tests and the CI step share runs once. The next 2-core runs took 2,875 s (29d7117, tests 1,064 s, sign-off 1,208 s) and 2,726 s (e97d561), both with ngspice runs on the other six cores, and 2,583 s on an otherwise idle machine (cec226e, tests 954 s, sign-off 991 s).
     - ``tests/committed_reports.rs``, ``checks::tests::a_report_covers_exactly_the_files_it_checked`` (the power report's own coverage test and unit test were folded into these, row 68), CI's time by part
   * - 63
     - Sign-off's twelve faults took 812 s of CI's 2,583 s on 2 cores, most of it a release build of the crate in each patched copy (59 s for one copy, 2 cores). With a second corner's arcs to come, CI would pass its 45 minutes.
     - serious
     - The fault commands build under the project's ``fault`` profile (the release profile at opt-level 0), whose dependencies CI builds once before sign-off, so a patched copy compiles only the crate (21 s for one copy). Measured on a clone pinned to two cores while six others ran ngspice: the fault build 64 s and the twelve faults 155 s, every fault still caught.
     - CI's time by part
   * - 64
     - Killing nejit left its ngspice processes running, so a stopped main job went on loading the machine and a restart ran beside its own orphans (found by the first version of the resume test).
     - serious
     - ngspice is started with ``PR_SET_PDEATHSIG`` (SIGKILL) and checks that nejit is still its parent. The resume test fails with the ``pre_exec`` taken out.
     - ``tests/resume.rs``
   * - 65
     - A failed ngspice job stopped the command only after every other table of its cell had run to its end, which can take hours, and the error named neither the deck nor its folder.
     - minor
     - ``characterise`` and ``run`` stop their pool at the first failed job; later jobs are refused with the first failure's text, and the error names the job's label and the kept run folder. The check commands keep going on failures as before.
     - ``pool::tests::a_syntax_error_names_the_job_and_keeps_its_folder``, ``pool::tests::a_stopped_pool_refuses_later_jobs``, ``tests/failed_job.rs``
   * - 66
     - ``cargo run --release -- run`` on a clean clone printed two header lines and then nothing for 150 s, started two corners that had never been characterised (150 C among them) and overwrote the committed characterisation reports.
     - serious
     - Every corner file sets ``ready``, and a missing or garbled value is an error. ``nejit run`` names each corner it runs or skips, prints a progress line for every finished table, side-state run, pin and leakage with the pool's counts, and writes ``reports/run.txt`` and ``reports/characterise_run_CORNER.txt``. A run killed partway and started again runs only the missing decks and writes byte-identical Liberty.
     - ``corner::tests::a_missing_ready_fails``, ``corner::tests::a_garbled_ready_fails``, ``pool::tests::a_progress_line_counts_done_ran_cached_running_and_failed``, ``tests/resume.rs``
   * - 67
     - At -40 C the leakage of sg13g2_dfrbp_1 is about 22 pW, a hundredth of its 125 C figure, and seven of its twelve leakage states still fell between the reads at 100 us and 200 us, by 0.62 % to 1.35 %, past the 0.5 % that the characteriser needs, so the cold corner stopped at that cell. A probe of one state to 3.2 ms (with ``abstol`` 1e-12 and 1e-15 alike) gave 22.05, 21.75, 21.61, 21.53, 21.50 and 21.48 pW at 0.1, 0.2, 0.4, 0.8, 1.6 and 3.2 ms: a real drift that halves with each doubling of the hold, not numerical noise.
     - serious
     - A state whose power still moves is run again with its time axis, windows and time step doubled (the input edges keep their times), up to four doublings (3.2 ms), and one still moving after that is an error. A state that settles at 200 us runs the same deck as before, so the 125 C files are unchanged.
     - ``cells::leakage_tests::a_moving_state_is_held_longer_until_it_settles``, ``cells::leakage_tests::a_state_that_still_moves_after_the_last_doubling_is_an_error``, ``reports/characterise_ss_m40C_1v08.txt``
   * - 68
     - Only the power report named the files it checked, and it did not read its own corner line, so a power report of another corner with the same file names and digests would have been accepted (found by reading). The other reports could not be held to the committed files at all, so a second corner's files could only be checked afresh in CI.
     - minor
     - Every check report starts with its command, its corner and a ``# checked FILE sha256`` line for each file read, and ends in one verdict line of one form. One function holds a report to a corner folder: its corner, every file once with its current digest, no other file, and a whole pass. Every corner folder under ``lib/`` must be covered by the report of every check.
     - ``checks::tests::another_corner_or_another_check_does_not_cover``, ``checks::tests::only_a_whole_pass_covers``, ``tests/committed_reports.rs``
   * - 69
     - At -40 C the hold search of sg13g2_sdfbbp_1's D (``when : "!SCE"``, rising) shifted its bracket down to the -3 ns floor at a 2.5074 ns constrained slew. There the data ramp (``6n+offset-slew_c/1.2``) would start at 0.91 ns, before the fall of the same pin at 2 ns that lets the clock load a 0, and ngspice warned that the PWL times do not increase. The parser refused the warning and the cell stopped. No search at 125 C went that low.
     - serious
     - The floor of that table rises at each point until the ramp starts after 2.1 ns (-3.9 ns plus slew_c/1.2, -1.81 ns at 2.5074 ns); points whose slew is below 1.08 ns keep -3 ns and their decks are unchanged. A limit below the raised floor would leave the bracket unproved and the cell out, never a written value.
     - ``cells::bench::tests::a_slow_constrained_ramp_raises_the_floor``, ``reports/characterise_scan_ss_m40C_1v08.txt``
   * - 70
     - At -40 C the power check puts sg13g2_dlhq_1's Q from D rise energy (D=0, GATE=1, Q=0, 0.3294 ns, 0.0648 pF) at 11.7589 fJ against 12.0770 fJ written, +2.71 %, past its 2 % or 0.1 fJ, with the latch held open from the start. At 125 C the same figure was +0.30 % (12.4050 against 12.3675 fJ). The other 26 figures of the cell pass at -40 C (Q from D fall -1.23 %).
     - serious
     - The two methods set the state along different histories. The characteriser held GATE high from the start (the DC operating point), and the check opens the latch by a GATE edge 3 ns before D rises. Hand decks of the characteriser's point with D rising 3.9 ns after a GATE edge give 11.780 fJ at -40 C against 12.136 fJ with GATE held high from the start, and 12.403 fJ against 12.465 fJ at 125 C (5 ps steps; the characteriser's own 50 ps gives 12.079 fJ, within 0.01 fJ of the table). The quiet window 0.3 ns before the edge still draws 7.6 nA at -40 C after the GATE edge, against 12 pA with GATE held. At -40 C internal nodes of the open latch keep the state that the GATE edge left for far longer than at 125 C (compare row 67), so the energy of the arc depends on how long the latch has been open. With GATE opened by an edge at 0.3 ns and D rising 1.4 ns, 3.9 ns and 40 ns later, the hand decks give 11.663, 11.780 and 11.858 fJ at -40 C (12.267, 12.403 and 12.518 fJ at 125 C), while the quiet window before the edge draws 34.3, 7.6 and 0.73 nA at -40 C. Part of the spread is the decaying current of the GATE edge taken as leakage, but even 40 ns after the edge the energy stays 0.28 fJ under the held figure, so the state the latch was opened into still relaxes at -40 C. No single history is right for a latch in a clocked design, so the fix is a choice of method: open the latch by an edge a fixed time before the D edge, as a clock does and as the check does, which changes the D to Q decks at every corner. The characteriser now opens GATE at 0.3 ns and moves D 3 ns later. At -40 C the figure is then 11.700 fJ against the check's 11.759 fJ (-0.50 %), and the latch's 27 power figures pass. The delay carries the same history to a smaller degree: in the same hand decks D to Q rise is 671.1 ps after the GATE edge against 676.4 ps held at -40 C (-0.79 %), and 651.0 ps against 653.2 ps at 125 C, with the Q slew unchanged.
     - ``reports/power_ss_m40C_1v08.txt``, ``reports/power_ss_125C_1v08.txt``, ``cells::latch::tests::the_arcs_keep_their_quiet_windows_and_order``
   * - 71
     - ``sta/corners.tcl`` read the path design's parasitics once without ``-corner``. OpenSTA 3.1.0 then reduces the wires of every corner with the pin loads of the first, and the arrivals at -40 C moved by up to 1.12 ps (ff4/CLK fall, late) against a session of that corner's files alone.
     - minor
     - The SPEF is read once for each corner with ``read_spef -corner``, and ``nejit sta corners`` holds every arrival of each corner within 0.001 ns of a session of its own files.
     - ``tests/sta_corners.rs`` (a copy of the script that reads the SPEF once must fail), ``reports/sta_corners.txt``
   * - 72
     - The kit's ``sg13g2_stdcell_slow_1p08V_125C.lib`` read beside the six written 125 C files gives 24 of Warning 1110 (VDD and VSS are pg_pins only in the written cells) and 48 of Warning 1111 (arcs of sg13g2_sdfbbp_1 whose ``when`` differ) in either order. OpenSTA links an instance to the first library read and times it from the last, so with the written files read last sg13g2_sdfbbp_1 keeps the kit's CLK to Q arc (ff6/Q 0.87819 ns against 0.83301 ns from the written files alone), and with the kit read last every arrival is the kit's. ``suppress_msg`` hides the warnings and keeps the mix.
     - serious
     - ``sta/with_kit.tcl`` reads a copy of the kit's Liberty without the cells of the written folder, then the written files, and stops unless each written cell has exactly one model. A written file missing from the folder still leaves the kit's cell in the copy without a warning, which the README says to check with ``get_lib_cells -of_objects``. The kit has a 1.08 V Liberty at 125 C only, so the recipe serves that corner alone.
     - ``tests/sta_with_kit.rs``
   * - 73
     - Every 150 C output must state that the models are extrapolated above 125 C. The committed sign-off report of the two-corner run named ss_150C_1v08 (its corner had no lib) without the sentence, and ``reports/run.txt`` stated nothing of a corner that was skipped.
     - minor
     - ``.ci/run`` heads the sign-off report with the caveat line of each extrapolated corner of ``signoff/stdcells.toml``, taken from its characterisation report, and ``nejit run`` states the caveat of every extrapolated corner in ``corners/``, run or skipped. ``run.txt`` covers several corners, and only the temperature in the sentence tells which one it means.
     - ``tests/extrapolated_outputs.rs``, ``tests/extrapolated_run.rs``, ``checks::caveat::tests``
   * - 74
     - The first benchmark run of sg13g2_lgcp_1 at three corners on two cores gave a cold wall time 1.741 times the ngspice CPU over the cores, because other work shared the two cores (99.0 % busy, 2,076 s of 3,558 busy seconds by the run's own processes). The figure named the load of the machine, not the job.
     - minor
     - ``benches/main_job.sh`` reports how busy the allowed cores were and how much of that the run's own processes took. The committed report comes from a run on two cores left to it, 97.5 % busy, 1,934 s of 1,993 s its own, with a ratio of 1.060.
     - ``reports/bench_main_job.txt``, ``tests/bench_script.rs``
   * - 75
     - The README gave 36,035 CPU s for the six cells at ss_125C_1v08 and 48,218 CPU s at ss_m40C_1v08, sums over runs that matched no set of committed reports (one counted a latch run whose report was replaced, one left out the final run's 370 s), so neither could be made again from the repository (found by reading the reports).
     - minor
     - ``benches/main_job.sh --committed-only`` adds the ngspice CPU of every committed characterisation report of a corner, with a deck served by the cache counting no CPU, and the README gives that sum (37,323 s and 46,897 s) beside the one-run figure of ss_150C_1v08 (21,034 s).
     - ``tests/bench_script.rs`` (the committed reports under ``tests/cases/bench/full/``)
   * - 76
     - ``reports/run.txt`` covers every corner of a run, and its caveat line says "this corner runs them at 150 C", so only the temperature in the sentence tells which corner it means.
     - minor
     - None yet: the sentence is the one every output of the corner carries word for word, and the file names each corner on its own ``corner NAME:`` line.
     - ``tests/extrapolated_run.rs``
   * - 77
     - The kit's Liberty read before the written 125 C files times sg13g2_sdfbbp_1 from the kit's CLK to Q arc with ``when : "SCE"``, which the written cell lacks: 0.61315 ns against the written 0.56832 ns at 0.0966 ns and 0.0234 pF with SCE tied high or driven, and the written value only with SCE tied low. With the kit read last, every arc is the kit's. Both orders give 24 of Warning 1110 and 48 of Warning 1111.
     - serious
     - ``sta/with_kit.tcl`` (row 72) reads a copy of the kit without the written cells, and every CLK to Q arrival then equals the written table value, with no warning. The ``when`` conditions stay as the simulation gives them.
     - ``tests/sta_with_kit.rs`` (``clock_to_q_arcs_come_from_the_file_the_reading_order_gives``, ``a_doubled_clock_to_q_value_moves_the_arrival``, ``the_clock_arc_checks_fail_on_garbled_and_unequal_input``), printed by ``.ci/run``
   * - 78
     - The README did not say which internal-power definition the written files follow beside the kit's. The kit's CLK to Q energy of sg13g2_dfrbp_1 grows by the load's CV²/2 (174.562 fJ against 174.377 fJ from 0.001 pF to 0.3 pF), so a power tool counts the load twice with the kit's file. On gcd the 35 flip-flops came to 167.673 µW of internal power with the written files and 419.139 µW with the kit's, and 5.160 µW of one flip-flop's 6.732 µW gap comes from OpenSTA 3.1.0 counting the kit's CLK group without a ``when`` at full weight.
     - minor
     - The README states the definition beside the kit's, with the figures of ``synth/kit_flow.sh``. The written file still counts a clock event on both Q and Q_N, as the README says.
     - ``tests/kit_flow.rs``, ``reports/kit_flow_ss_125C_1v08.txt``
   * - 79
     - ``dfflibmap`` given the kit's file as well, in either order, maps all 35 flip-flops of gcd onto the kit's sg13g2_dfrbpq_1, which is not characterised here.
     - serious
     - Flip-flops are mapped with the written files alone (or ``DFF_LIB_FILE`` naming ``sg13g2_dfrbp_1.lib``) and the logic with the kit's file, and ``synth/kit_flow.sh`` fails on a mapped flip-flop that is not a written cell. The review's mapping onto sg13g2_dlhq_1 was not met, because no latch of gcd survives ``synth -flatten`` in Yosys 0.69.
     - ``tests/kit_flow.rs`` (the kit's file planted among the written files must fail)
   * - 80
     - The README's main job gave no idea of its cost from an empty cache and did not say that it rewrites ``lib/``, ``reports/`` and rows of ``signoff/pending`` (tried as a new user would).
     - minor
     - The Set-up section gives the CPU of each corner and of the job (21,034 CPU s at ss_150C_1v08 in one run, 29.2 CPU-hours for the three corners by the committed reports), the wall time against the CPU over the cores, what the job rewrites, and the commands for one cell or one corner.
     - ``reports/characterise_ss_150C_1v08.txt``, ``reports/bench_main_job.txt``, ``benches/main_job.sh --committed-only``
   * - 81
     - sg13g2_dfrbp_2 was tabulated to 0.3 pF with max_capacitance 0.3 pF, the range of the first drive, because the load axis was one constant for every cell. The kit's index for the cell runs to 0.6 pF, so a design that loads the second drive as such read times off the table or met a max_capacitance violation that is not there.
     - serious
     - Each cell's description gives its loads at the positions of the kit's index for that cell, and sg13g2_dfrbp_2 was characterised again at the three corners on 0.001 to 0.6 pF (2,749 s, 3,440 s and 2,606 s of ngspice CPU from an empty cache). max_capacitance stays at 0.6 pF at every corner, because no transition behind the largest slew reaches 2.5074 ns there (1.877 ns at most, at 125 C). Every own check and sign-off ran again on the new files.
     - ``tests/kit_loads.rs``, ``description::tests``, ``tests/written_liberty.rs``, ``reports/characterise_drive2_*.txt``, ``reports/*_ss_*_1v08.txt``
   * - 82
     - A corner named ``../../escaped`` was accepted and wrote outside ``--out``, because the name was only checked for being empty or holding white space.
     - serious
     - A corner name may hold only letters, digits and ``_``, and must equal the file's stem.
     - ``tests/bad_inputs.rs`` (``a_corner_name_with_a_path_is_refused``)
   * - 83
     - A corner file named ss_m40C_1v08 that sets 125 C was accepted and would write 125 C tables under the -40 C name, and in ``nejit run`` two corner files of one name overwrote each other's folder.
     - serious
     - The temperature, supply and process parts of the name must agree with the file's values, and the name must equal the stem, so no two files of one folder share a name.
     - ``tests/bad_inputs.rs`` (``a_name_that_says_another_temperature_is_refused``, the supply, process and no-parts cases, ``two_corner_files_of_one_name_stop_the_run``)
   * - 84
     - ``-j`` had no upper bound and every worker was a thread started before there was work: ``-j 20000`` sat silent, and ``-j 99999999999`` started threads until it was killed.
     - serious
     - ``-j`` is bounded at 4 workers for each core the process may use, with an error that gives the bound and its reason, and each call of the pool starts threads for its own jobs up to the workers, which all calls share. The old code was shown failing at ``-j 25`` on six cores, and the two large values were not run on it.
     - ``tests/bad_inputs.rs`` (``workers_past_the_bound_are_refused_before_any_thread``, ``a_pool_starts_no_thread_before_there_is_work``), ``pool::tests::workers_are_bounded_by_the_cores``
   * - 85
     - A MOS section whose diode section the kit lacks (``mos_sf``, where cornerDIO.lib has no ``dio_sf``) passed the corner file and failed at the first ngspice run, after an output folder was made.
     - serious
     - Every model section that the corner implies is looked up in the kit's corner files when the corner is loaded.
     - ``tests/bad_inputs.rs`` (``a_model_section_the_kit_lacks_is_refused_at_load``)
   * - 86
     - A corner file, cell list or Liberty that was a folder or not UTF-8 was called missing, a cell list with a byte-order mark refused a valid name without saying why, ``--out`` on a file printed "Not a directory" with no path, a run outside the project root named ``./cells`` only, and a Liberty parse error named no line.
     - minor
     - One input reader names the path and the cause and strips a byte-order mark, ``--out`` and the project root are checked first, and the Liberty reader's errors carry the file and line. Table rows that do not parse, cell descriptions, the pending list and the kit's netlists are still read by their own code and name no line.
     - ``tests/bad_inputs.rs``, ``tests/cases/bad_inputs/README.md``
   * - 87
     - No check compared a Liberty file's header with the corner it checked at, so a file whose header said 25 C was taken at ss_125C_1v08.
     - serious
     - Every check reads each file through one reader that holds nom_process, nom_temperature, nom_voltage and the default operating_conditions group (its name, process, temperature and voltage) to the corner file within 1e-6, before its first ngspice run. The process is 1 at every corner, so a file of another MOS section at the same temperature and supply still passes the header.
     - ``tests/headers.rs`` (23 planted headers under ``tests/cases/headers/`` on each of the six checks, values just past the tolerance both ways, each committed file at its own corner and not at the other two), ``checks::tests``
   * - 88
     - ``check power`` without ``--cells`` checked whatever files stood in the folder: with only sg13g2_dlhq_1.lib it passed 27 of 27 figures and named none of the five missing cells, and the other checks stopped at the first missing file.
     - serious
     - Power and mapping take ``cells/all.list`` by default as the other checks do, every check names every missing listed cell before it reads a file, and the paths and mapping checks name every missing cell of their designs.
     - ``tests/headers.rs`` (``every_check_names_every_missing_cell``), ``checks::tests::every_missing_cell_is_named_before_any_file_is_read``
   * - 89
     - The unseen-point, constraint and power checks read and simulated one cell at a time, so a bad file late in the list was found only after ngspice had run the cells before it.
     - minor
     - Every file is read and its header checked before the pool starts.
     - ``tests/headers.rs`` (the planted file placed as the last listed cell, with a stand-in ngspice first on PATH that must stay unused)
   * - 90
     - The capacitance check read the plain ``capacitance`` attribute and never compared it, so a copy with only that value times 1.5 passed.
     - serious
     - The check holds each pin's plain ``capacitance`` to the mean of its rise and fall charges, within the same 10 %, as a figure of its own (57 figures a corner where there were 38). The reports of the three corners were made again from the cache: the plain values lie within −2.10 % (125 C), +2.31 % (-40 C) and +3.14 % (150 C).
     - ``tests/capacitance_check.rs`` (``a_plain_capacitance_past_the_bound_fails`` on ``tests/cases/capacitance/plain/``), ``checks::capacitance::tests::written_pins_read_in_farads``, ``reports/capacitance_ss_*_1v08.txt``
   * - 91
     - Decks holding pins from time zero were optimistic once a pin had moved, at -40 C by up to 14.7 ps (SCD hold, SET_B removal) and 8.01 ps (clock-gate and latch holds).
     - serious
     - The pins now move first, and the four cells were characterised again.
     - ``tests/scan_start.rs``, ``tests/gate_start.rs``, ``reports/characterise_scan_*.txt``, ``reports/characterise_gates_*.txt``
   * - 92
     - The README stated neither that the netlists are schematic, without layout parasitics, nor that every output carries 1 fF in a constraint search.
     - minor
     - Both are stated once in the README.
     - ``README.md`` (first paragraph, Method)
   * - 93
     - Moved starts left sg13g2_sdfbbp_1's SCE rising hold 13.2 to 17.7 ps optimistic after a scan shift, SET_B recovery 6.3 to 7.2 ps after a long preset.
     - serious
     - Such tables take the greater limit of moved and held starts.
     - ``tests/scan_start.rs``
