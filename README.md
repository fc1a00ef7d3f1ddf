# Nejit

Nejit re-characterises cells of the IHP SG13G2 standard-cell library for automotive clock paths, at junction temperatures and drooped supplies that the kit's shipped corners do not cover. It fills SPICE deck templates, runs ngspice 45 on the kit's PSP models and the kit's own cell netlists, and writes Liberty that OpenSTA and Yosys read. The netlists are the schematic netlists of sg13g2_stdcell (`sg13g2_stdcell.spice`), which hold no layout parasitics and keep the schematic's drain and source areas, so every table describes the cell before layout. Every number in its output comes from its own ngspice runs, and a failed run is an error, never a default value.

The corners are 0.9 of the nominal supply read from the header of `sg13g2_stdcell_typ_1p20V_25C.lib` (1.2 V, so 1.08 V) with the `mos_ss` models:

| corner | temperature | state |
|---|---|---|
| ss_125C_1v08 | 125 C | all six cells: sg13g2_dfrbp_1 written by the command that heads `reports/characterise_ss_125C_1v08.txt`, sg13g2_lgcp_1, sg13g2_slgcp_1 and sg13g2_dlhq_1 by the command that heads `reports/characterise_gates_ss_125C_1v08.txt`, sg13g2_dfrbp_2 on its own load index by the command that heads `reports/characterise_drive2_ss_125C_1v08.txt`, and sg13g2_sdfbbp_1 by the command that heads `reports/characterise_scan_ss_125C_1v08.txt`; the own checks on them are in `reports/*_ss_125C_1v08.txt`, and sign-off's run on them in `reports/signoff_stdcells.txt` |
| ss_m40C_1v08 | -40 C | all six cells, written by the command that heads `reports/characterise_ss_m40C_1v08.txt`, which found the decks of earlier runs in its cache (below), sg13g2_dfrbp_2 again on its own load index by the command that heads `reports/characterise_drive2_ss_m40C_1v08.txt`, sg13g2_sdfbbp_1 again by the command that heads `reports/characterise_scan_ss_m40C_1v08.txt`, and the clock gates and the latch again by the command that heads `reports/characterise_gates_ss_m40C_1v08.txt`; the own checks on them are in `reports/*_ss_m40C_1v08.txt`, and sign-off compares them with fresh ngspice runs, the kit having no table at this corner |
| ss_150C_1v08 | 150 C | all six cells, written from an empty cache by the command that heads `reports/characterise_ss_150C_1v08.txt`, sg13g2_dfrbp_2 again on its own load index by the command that heads `reports/characterise_drive2_ss_150C_1v08.txt`, sg13g2_sdfbbp_1 again by the command that heads `reports/characterise_scan_ss_150C_1v08.txt`, and the clock gates and the latch again by the command that heads `reports/characterise_gates_ss_150C_1v08.txt`; the own checks on them are in `reports/*_ss_150C_1v08.txt`, and sign-off compares them with fresh ngspice runs, the kit having no table at this corner. The models are extrapolated above 125 C, and every output of the corner says so |

The kit's models are qualified up to 125 C, so the 150 C corner runs them outside their range. Every output of ss_150C_1v08 states this with one sentence (`corner::caveat_at`): a Liberty file in the `comment` of its library group, and a report in a line of its own that starts with `# `. `tests/extrapolated_outputs.rs` reads every file of `lib/ss_150C_1v08`, which must hold the six cells, and every file under `reports/` that names the corner, and fails on one without the sentence. `tests/extrapolated_run.rs` runs `nejit run` at 150 C on sg13g2_lgcp_1 (`--subset middle`, about 25 s on two cores) and reads every file it writes in the same way. The cases in `tests/cases/extrapolated/`, among them a copy of a written 150 C Liberty file without the sentence, must fail the same reader.

What is not built or not met yet stands in `signoff/pending`, which CI prints.

## Set-up

Both commands assume a fresh machine of the project's kind, with ngspice, OpenSTA (`sta`), Yosys, the kit in `$PDK_ROOT` (default `/opt/pdk`) and Rust under `/root/.cargo`.

Main job, on the default corners (`corners/`) and cells (`cells/all.list`), writing `lib/CORNER/CELL.lib`:

    cargo run --release -- run

It characterises every corner whose file sets `ready = true` (all three) and names on stdout each corner that it skips and why. A corner file without `ready`, or with any value but `true` or `false`, is an error, and every corner file is read before the first deck runs. The job rewrites the Liberty files under `lib/`, `reports/run.txt` and `reports/characterise_run_CORNER.txt`, and the rows of left-out cells in `signoff/pending`.

The job takes hours from an empty cache. The six cells took 21,034 ngspice CPU s at ss_150C_1v08 in one run (1 h 08 min on six cores), and the committed characterisation reports add up to 27,736 CPU s at ss_125C_1v08, 41,446 CPU s at ss_m40C_1v08 and 36,832 CPU s at ss_150C_1v08, 29.4 CPU-hours for the three corners, counting the runs of sg13g2_dfrbp_2 on both load indices and of sg13g2_sdfbbp_1 and the clock gates and latch twice at ss_150C_1v08, and leaving out the decks of sg13g2_sdfbbp_1 that its last runs found in the cache (below, "Benchmark"). With `-j N` the wall time comes to about 1.06 to 1.17 times the CPU over N. One cell or one corner runs alone from a list or a folder of its own:

    cargo run --release -- run --cells cells/bench.list
    mkdir -p build/one && cp corners/ss_150C_1v08.toml build/one/ && cargo run --release -- run --corners build/one

`cells/bench.list` holds sg13g2_lgcp_1 alone. A line is printed on stderr for every finished table, side-state run, pin and leakage run of a cell:

    progress: ss_125C_1v08 sg13g2_lgcp_1 setup_rising rise_constraint GATE: jobs 12 done (12 ran, 0 cached), 1 running, 0 failed

The counts are those of the whole run: jobs ended, of which run by ngspice and served by the cache, ngspice processes under way, and failed jobs. `reports/run.txt` lists each corner run or skipped and each left-out cell, and states the caveat of every extrapolated corner in `corners/`, whether it is run or skipped. The report of each corner goes to `reports/characterise_run_CORNER.txt`, so the committed reports of the `characterise` runs are left as they are.

A run stopped partway, even by SIGKILL, can be started again and runs only the decks that are missing from the cache, because a cache entry is written under a temporary name and renamed once its run has passed. ngspice is started with `PR_SET_PDEATHSIG` (SIGKILL), so no ngspice process outlives a killed nejit. `tests/resume.rs` kills `nejit run` on sg13g2_lgcp_1 once 8 entries are in its cache, checks that none of its ngspice processes is left, starts it again, and holds the written Liberty byte for byte to that of an uninterrupted run and of a fully cached run (42 s and 53 s in two runs with `-j 2`, while ngspice work of other runs kept six of the machine's eight cores busy).

Tests:

    cargo test --release

`bash .ci/run` does what CI does: it installs what is missing, runs the tests, characterises the CI sample afresh, runs the own checks and the sign-off, and prints the pending list and its time by part. A clean clone of b7f250e pinned to two of the machine's eight cores, while ngspice ran on the other six, took 1,685 s: build 127 s, tests 771 s, the CI sample 219 s, own checks 188 s, the faults' build 83 s and sign-off at one corner 297 s (its twelve faults 166 s, against 812 s for a clone of cec226e before the faults had a build profile of their own). A clean clone of 90a28b8, with sign-off at the three corners, run with an empty HOME and pinned to two cores while the other six were mostly idle, took 1,034 s: build 64 s, tests 425 s, the CLK to Q arcs beside the kit 2 s, the CI sample 123 s, own checks 92 s, the faults' build 38 s and sign-off 290 s (logic 58 s, arcs 172 s for 726 items, 14 faults 116 s). The own checks are quick there because the tests before them have filled the cache with the same decks.

## Benchmark

`benches/main_job.sh` times the main job. It builds the release binary, runs `nejit run` on a cell list over every ready corner from an empty cache in a temporary folder, and runs it again on the warm cache, which must run no deck and write the same Liberty. It reads the ngspice CPU from the reports of the run, copies the caveat of each corner above 125 C, and gives how busy the allowed cores were. A report that cannot be read or does not add up, a failed job, a deck run again on the warm cache, or a hot corner without its caveat stops it (`tests/bench_script.rs`). It is a benchmark, not a test, and CI does not run it.

    taskset -c 6,7 benches/main_job.sh -j 2 --cells cells/bench.list --report reports/bench_main_job.txt

| figure | sg13g2_lgcp_1 at the three corners, `-j 2` on two cores (`reports/bench_main_job.txt`) |
|---|---|
| cold wall | 1,021.7 s |
| ngspice CPU | 1,927.3 s (0.535 CPU-hours): 603.9 s at 125 C, 763.0 s at -40 C, 560.5 s at 150 C |
| cold wall / (CPU / cores) | 1.060 |
| warm wall | 0.32 s, 0.0003 of the cold run |

The two cores were 97.5 % busy during the cold run, 1,934 s of the 1,993 busy seconds by the run's own processes. The whole job of six cells at three corners was not run cold in one piece. Its one corner run so, ss_150C_1v08, took 21,034 CPU s (5.84 CPU-hours) and 4,103 s of wall time on six cores, 1.17 times the CPU over the cores (`reports/characterise_ss_150C_1v08.txt`). `benches/main_job.sh --committed-only reports ss_125C_1v08 ss_m40C_1v08 ss_150C_1v08` adds the ngspice CPU of every committed characterisation report: 27,736 s at ss_125C_1v08, 41,446 s at ss_m40C_1v08 and 36,832 s at ss_150C_1v08, 29.4 CPU-hours in all. The reports of sg13g2_sdfbbp_1 count only the decks that their runs simulated, 1,523, 2,314 and 1,798 of them, and not the 1,749, 1,515 and 1,201 that came from the cache of stopped runs of the same build. Each corner counts sg13g2_dfrbp_2 twice, on the 0.3 pF index of the first runs and on its own index (2,749 s, 3,440 s and 2,606 s), ss_150C_1v08 counts sg13g2_sdfbbp_1 (12,970 s and 9,618 s) and the clock gates and the latch (2,730 s and 3,574 s) twice, and the first two corners come from several runs that shared a loaded machine, where CPU seconds rise (above), so the sum is not the figure of one quiet cold run. The files as they stand at ss_150C_1v08 took 2,751 s for sg13g2_dfrbp_1 in the one run, 2,606 s for sg13g2_dfrbp_2, 9,618 s for sg13g2_sdfbbp_1 (short by its cached decks) and 3,574 s for the clock gates and the latch, 18,549 s in all.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/stdcells.toml` simulates the written Liberty of all three corners again and compares it with the kit's tables where the kit has them (it has none at -40 C or 150 C); only its last line `SIGNOFF PASS` is signed off. `signoff/stdcells.limits.toml` is locked and comes from the shared lock, and `signoff/pending` may only narrow the locked rows.

## Commands

| command | does |
|---|---|
| `nejit characterise --corner corners/C.toml --cells LIST --out DIR [--pending FILE]` | characterises the cells of LIST at one corner into DIR/C/ |
| `nejit run [--pending FILE] [--reports DIR]` | every cell of `cells/all.list` at every ready corner of `corners/`, keeping the rows of left-out cells in FILE (default `signoff/pending`) and writing its reports into DIR (default `reports/`) |
| `nejit check unseen --corner C --lib DIR` | delay, slew and constraint tables at fixed-seed points off the grid against fresh runs, 5 % or 2 ps |
| `nejit check constraints --corner C --lib DIR` | every constraint table at its middle grid point, at the written limit plus and minus 1 ps |
| `nejit check power --corner C --lib DIR [--cells LIST]` | every internal power group at one grid point, rise and fall apart, 2 % or 0.1 fJ, and every leakage state by a DC operating point, 3 % |
| `nejit check capacitance --corner C --lib DIR [--effective OUT]` | every input pin through a 10 kohm resistor, its charge against the written rise and fall capacitance, 10 % |
| `nejit check paths --corner C --lib DIR` | OpenSTA arrivals at the 46 endpoints of `tests/cases/paths/path.v` against one ngspice run of the same netlist, 10 % |
| `nejit sta corners [--lib DIR] [--report FILE]` | the path design of `check paths` at the three corners in one OpenSTA session, each corner's arrivals within 0.001 ns of a session of its own files |
| `nejit check mapping --corner C --lib DIR [--cells LIST]` | Yosys maps `tests/cases/mapping/design.sv` onto the corner's files, counted by cell type and proved equal to the design on the cells' Liberty functions, which are traced against ngspice runs of the kit's netlists |

`-j N` sets the number of ngspice processes (default: the cores), at most 4 for each core the process may use, and `--build DIR` the folder of run folders and the cache (default `build/`). A worker thread starts only when a job is there for it. nejit runs from the project root, the folder that holds `cells/` and `corners/`, and says so when started elsewhere.

A corner file is named `PROCESS_TEMPERATURE_SUPPLY.toml` (ss_m40C_1v08, where `m` marks a negative temperature and `1v08` is 1.08 V). Its `name` must equal the file name, hold only letters, digits and `_`, and agree in each part with `mos`, `temperature` and `supply_fraction` times the nominal voltage, and every model section that the corner implies must stand in the kit's corner model files. Errors on an input name the path and the cause (missing, a folder, not UTF-8 with its line), a byte-order mark is stripped from a cell list as from a corner file, and the Liberty reader names the file and line of a parse error. The bad inputs tried and their errors are listed in `tests/cases/bad_inputs/README.md` (`tests/bad_inputs.rs`).

With `--index-from DIR --subset`, `characterise` and `run` rebuild each cell on the index of its library in `DIR/CORNER/` without refinement. The corners and the middle of each table are simulated afresh, or with `--subset middle` the middle point alone, and the committed values are kept elsewhere. CI rebuilds its sample this way, and `tests/resume.rs` uses `--subset middle`.

A cell that fails a gate (a bracket that was not proved, a bracket still wider than 0.25 ps, or a refinement centre past 5 % or 2 ps) is left out: its Liberty file is not written, the other cells are, and the command ends non-zero naming each left-out cell with its reason. With `--pending FILE` the cell's row `stdcells:liberty:CELL/CORNER/present` is written or renewed with its measured error, and the row of a cell that is written again is removed. Other rows, comments and the order of the file are kept. Any other error, such as a failed ngspice run, stops the whole run, because nothing was measured. After a failed job the pool starts no further deck, and the command ends non-zero naming the job's label and its run folder, which is kept with the deck and the log (`tests/failed_job.rs`).

## Cells

Each cell is described by `cells/CELL.toml`: its kind, every port in the order of the kit's SPICE netlist with its role and sense, and the Liberty `ff`, `latch` or clock-gating attributes. Each description also gives the load index of its output tables in pF (`loads`). A description whose ports differ from the netlist's, in name or in order, an unknown kind or role, a function that names a pin the cell lacks, or a load index that is missing, not a list of numbers, not rising or not positive is an error. A rebuild with `--index-from` refuses a library whose load index lacks a load of the cell's own index. The procedures are chosen by the kind, and the Liberty pin attributes and storage groups are written from the description.

| cell | kind | arcs written |
|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2 | flip-flop | CLK to Q and Q_N, RESET_B to Q (clear) and Q_N (preset); setup and hold of D, recovery and removal of RESET_B, pulse widths of CLK and RESET_B |
| sg13g2_sdfbbp_1 | flip-flop with scan, clear and preset | as above, and SET_B to Q (preset) and Q_N (clear); setup and hold of D (`when : "!SCE"`), of SCD (`when : "SCE"`) and of SCE in each mode where D and SCD differ (`(!D * SCD)` and `(D * !SCD)`), each with its `sdf_cond`; recovery and removal of SET_B; `non_seq_setup_rising` and `non_seq_hold_rising` of SET_B against RESET_B; the pulse width of SET_B |
| sg13g2_dlhq_1 | latch, open while GATE is high | D to Q, GATE to Q (rising_edge); setup and hold of D against GATE falling; the high pulse width of GATE |
| sg13g2_lgcp_1 | clock gate, `latch_posedge` | CLK to GCLK; setup and hold of GATE; pulse widths of CLK |
| sg13g2_slgcp_1 | clock gate with test pin SCE, `latch_posedge_precontrol` | CLK to GCLK; setup and hold of GATE (SCE low) and of SCE (GATE low); pulse widths of CLK |

### The second drive's load range

Each cell's description gives its seven output loads at the positions of the kit's index for that cell, and refinement adds points between them as for the slew axis. The second drive sg13g2_dfrbp_2 runs to 0.6 pF, as the kit's cell does, and the other five cells to 0.3 pF. max_capacitance then follows from the writer's rule on the cell's own tables: it is the largest load of the output's tables unless a transition behind the largest input slew reaches 2.5074 ns before it. For sg13g2_dfrbp_2 no transition does, so max_capacitance stays at 0.6 pF and the file carries no reason line. sg13g2_dfrbp_2 was characterised again at each corner from an empty cache (`cells/drive2.list`), and every own check and sign-off then ran on the six files of the corner.

| sg13g2_dfrbp_2 | ss_125C_1v08 | ss_m40C_1v08 | ss_150C_1v08 |
|---|---|---|---|
| table points, ngspice CPU | 1,110, 2,749 s | 1,354, 3,440 s | 1,100, 2,606 s |
| largest transition at 0.6 pF behind 2.5074 ns (Q_N rise from RESET_B) | 1.877 ns | 1.769 ns | 1.869 ns |
| max_capacitance | 0.6 pF | 0.6 pF | 0.6 pF |
| unseen, worst delay and slew of its 36 points | −0.64 %, +0.42 % | −1.21 %, −0.47 % | −0.67 %, +0.44 % |
| characterisation | `reports/characterise_drive2_ss_125C_1v08.txt` | `reports/characterise_drive2_ss_m40C_1v08.txt` | `reports/characterise_drive2_ss_150C_1v08.txt` |

The unseen points of the cell's delay and slew tables now reach 0.48 pF. Two refinement centres stayed over the centre bound and within the unseen-point gate, both on the hold of D: +4.75 % (+1.00 ps) at -40 C and −3.32 % (−1.25 ps) at 150 C. With the new files sign-off's kit median at ss_125C_1v08 came to 2.1552 % over 4,692 entries, where sg13g2_dfrbp_2 is furthest at 3.07 %, against 2.2646 % over 4,544 entries and 3.73 % on the 0.3 pF index (`reports/signoff_reference.txt`).

With RESET_B and SET_B both low, sg13g2_sdfbbp_1 holds Q high and Q_N low at ss_125C_1v08. The characteriser finds this by a run of both asserted from either stored value (`cells::ff::clear_preset`, which `tests/clear_preset.rs` runs again and compares with the written file), writes `clear_preset_var1 : H` and `clear_preset_var2 : L`, and gives the RESET_B arcs `when : "SET_B"`, because RESET_B moves nothing while SET_B is low. The SET_B arcs are timed with RESET_B released and carry `when : "RESET_B"`. SET_B falling while RESET_B is low still sets Q, and SET_B rising there lets the clear take Q low. Neither has a timing arc, and both energies stand in the SET_B power groups with RESET_B low, on Q's rise and fall. With the first of them among the side states, Q_N's fall slew stood 12.2 % over every state that sign-off takes for the arc, between grid points at the largest slews (its arcs item `slew/SET_B-Q_N/fall/between`, in a sign-off run on an earlier file).

### Cost of the cells at ss_125C_1v08

| cell | table points | ngspice CPU | decks | report |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 1,062 | 2,305 s | empty cache | `reports/characterise_ss_125C_1v08.txt` |
| sg13g2_lgcp_1 | 666 | 899 s | again with its hold tables searched from two starts (Method), 12 decks of the three cells from the cache; 652 points and 806 s from an empty cache in `reports/characterise_ss_125C_1v08.txt` | `reports/characterise_gates_ss_125C_1v08.txt` |
| sg13g2_dfrbp_2 | 1,110 | 2,749 s | empty cache, loads to 0.6 pF | `reports/characterise_drive2_ss_125C_1v08.txt` |
| sg13g2_dlhq_1 | 671 | 873 s | again with its hold tables searched from two starts; 664 points and 1,288 s from an empty cache with D to Q behind a GATE edge (design review row 70) in `reports/characterise_latch_ss_125C_1v08.txt` | `reports/characterise_gates_ss_125C_1v08.txt` |
| sg13g2_slgcp_1 | 1,178 | 2,351 s | again with its hold tables searched from two starts; 1,135 points and 2,491 s from an empty cache in `reports/characterise_added_ss_125C_1v08.txt` | `reports/characterise_gates_ss_125C_1v08.txt` |
| sg13g2_sdfbbp_1 | 3,418 | 7,624 s | 3,272 decks, 1,749 of them from the cache of stopped runs of the same build, whose CPU is not counted | `reports/characterise_scan_ss_125C_1v08.txt` |

The three cells of `reports/characterise_added_ss_125C_1v08.txt` were run while other ngspice work shared the eight cores, and CPU seconds rise on a loaded machine: sg13g2_dfrbp_2, which runs the decks of sg13g2_dfrbp_1 on another netlist, took 5,050 s there on the 0.3 pF load index, against 2,305 s for sg13g2_dfrbp_1 on a quiet machine and 2,749 s for sg13g2_dfrbp_2 on its own index, on six cores beside other work. sg13g2_sdfbbp_1 was characterised again with its constraint tables searched from two starts (Method), beside its runs at the two other corners on the eight cores. Runs of the same build were stopped and started again with more workers, and 1,749 of its 3,272 decks came from their cache, so its 7,624 s leave out the CPU of those decks; with one start a table, the run before took 16,508 s. The clock gates and the latch were characterised again in one run beside the other corners' (`cells/gates.list`), with all but one deck run afresh. The files as they stand at this corner took 16,801 CPU s in the runs that wrote them, sg13g2_sdfbbp_1's short by its cached decks, and its 26 constraint tables took 5,556 s of its 7,624 s.

### Cost of the cells at ss_m40C_1v08

The cold corner was characterised from an empty cache in several runs that shared one cache, because two hazards of the corner stopped runs on the way (design review rows 67 and 69) and the latch's D to Q arc was changed after its first run (row 70). Each deck counts once below, in the run that simulated it. The committed files were then written by one run over the six cells, which found every deck in the cache but 23 hold decks of sg13g2_dfrbp_2 whose text the raised floor had changed (370 s), and came out byte-identical to the files of the first run. sg13g2_sdfbbp_1 and sg13g2_dfrbp_2 were written again later, each from a run of its own (table).

| cell | table points | ngspice CPU | run |
|---|---|---|---|
| sg13g2_lgcp_1 | 658 | 1,033 s | again with its hold tables searched from two starts (Method), `reports/characterise_gates_ss_m40C_1v08.txt`; 639 points and 1,275 s in the first run over `cells/all.list` (`-j 6`), stopped after sg13g2_dfrbp_2 to give sg13g2_sdfbbp_1 all eight cores, whose printed output is `reports/characterise_first_ss_m40C_1v08.txt` |
| sg13g2_slgcp_1 | 1,220 | 2,272 s | again, as sg13g2_lgcp_1; 1,185 points and 2,870 s in the first run |
| sg13g2_dfrbp_1 | 1,362 | 6,662 s | the same |
| sg13g2_dfrbp_2 | 1,354 | 3,440 s | again from an empty cache on its own load index (`reports/characterise_drive2_ss_m40C_1v08.txt`); 7,265 s and 1,247 points on the 0.3 pF index in the first run |
| sg13g2_sdfbbp_1 | 4,148 | 15,256 s, and 1,515 decks of stopped runs of the same build, whose CPU is not counted | again with its constraint tables searched from two starts (Method), `reports/characterise_scan_ss_m40C_1v08.txt`; 3,565 points and 21,330 s with one start a table in the run before |
| sg13g2_dlhq_1 | 642 | 950 s | again, as sg13g2_lgcp_1; 665 points and 1,692 s in a first run with GATE held open, then 53 s for the D to Q decks with GATE opened by an edge (`reports/characterise_latch_ss_m40C_1v08.txt`) |

The runs shared the eight cores with each other and with CI runs, so their CPU seconds are those of a loaded machine. The files as they stand took 29,613 CPU s in the runs that wrote them, against 16,801 CPU s at 125 C, both short by the cached decks of sg13g2_sdfbbp_1. The cold corner refines more: sg13g2_dfrbp_1 has 1,362 table points against 1,062 at 125 C and sg13g2_sdfbbp_1 4,148 against 3,418, and a constraint point costs about twice the CPU. The D to Q arc of the latch is slower at -40 C than at 125 C at this supply (676 ps against 653 ps at 0.3294 ns into 0.0648 pF, with GATE held open).

### Cost of the cells at ss_150C_1v08

The hot corner was characterised in one run over `cells/all.list` from an empty cache, with `-j 6` on six cores pinned apart from the two on which other work ran (`reports/characterise_ss_150C_1v08.txt`). It took 4,103 s of wall time and 21,034 CPU s, 1.17 times the CPU over six cores.

| cell | table points | ngspice CPU | wall |
|---|---|---|---|
| sg13g2_lgcp_1 | 645 | 870 s | 283 s, again with its hold tables searched from two starts, beside the runs of the two other corners (`reports/characterise_gates_ss_150C_1v08.txt`); 638 points, 606 s and 121 s in the first run |
| sg13g2_slgcp_1 | 1,064 | 1,975 s | 534 s, again as sg13g2_lgcp_1; 1,015 points, 1,476 s and 275 s in the first run |
| sg13g2_dfrbp_1 | 1,063 | 2,751 s | 557 s |
| sg13g2_dfrbp_2 | 1,100 | 2,606 s | 602 s, again on its own load index (`reports/characterise_drive2_ss_150C_1v08.txt`); 1,008 points, 2,582 s and 474 s on the 0.3 pF index in the first run |
| sg13g2_sdfbbp_1 | 3,117 | 9,618 s | 4,316 s, again with its constraint tables searched from two starts (Method), beside its runs at the two other corners, 1,201 of its 2,999 decks from the cache of stopped runs of the same build, whose CPU is not counted (`reports/characterise_scan_ss_150C_1v08.txt`); 2,791 points and 14,234 s with one start a table in the run before; 2,845 points, 12,970 s and 2,527 s in the first run |
| sg13g2_dlhq_1 | 613 | 729 s | 225 s, again as sg13g2_lgcp_1; 614 points, 648 s and 150 s in the first run |

In the first run five refinement centres stayed over the 2.5 % or 1 ps centre bound and within the 5 % or 2 ps of the unseen-point gate, so no cell was left out. The largest in ps was sg13g2_lgcp_1's GATE hold (rise) at 0.0574 ns on both axes, −2.86 % (−2.59 ps), a table that has since been characterised again. The figures of the other corners came from several runs on a loaded machine and are not comparable with these: sg13g2_dfrbp_1 took 2,305 s at 125 C and 6,662 s at -40 C.

## Method

A deck template in `decks/` is a plain ngspice deck. A sweep deck runs several table points in one process, each point an `alter` of the sources and loads, a transient, its `meas` lines and `echo` lines, and `destroy all`. Every deck loads the sections that sign-off loads for the corner (`cornerMOSlv.lib` and `cornerMOShv.lib` at the corner's MOS section, the typical resistor, capacitor and HBT sections, `cornerDIO.lib` at the corner's process) and uses `method=gear reltol=1e-4 trtol=0.15`. The tighter `trtol` was measured as needed. sg13g2_dfrbp_1's Q rise slew behind a CLK ramp of 1.263 ns into 1 fF at ss_125C_1v08 is 41.35 ps at the default `trtol` of 7, 30.27 ps at 0.15 and 30.20 ps with a 5 ps time step (`tests/time_step.rs`).

A constraint search runs inside one `.control` block (`decks/search_point.sp`), four grid points or eight refinement centres to a deck, and the decks of a table run side by side. Every output carries 1 fF (`SEARCH_LOAD`) in every constraint search, the pulse widths included, so the constraint tables, which are indexed by slews alone, hold at that load. Each trial returns whether it meets the definition and a margin: the logarithm of the output's push-out over the 5 % bound, or of a gated output's peak over the 10 % runt level. The bracket of a grid point that refinement adds starts around its estimate on the table before, four centre bounds wide (4 ps to 16 ps). Any other bracket starts 256 ps wide around the limit of the point before it in its deck, or the table's guess for the first. It is proved by a passing and a failing trial, shifting and doubling up to ten times, but never below the table's floor (-3 ns for setup and hold). The hold of a rising data edge follows a fall of the same pin at 2 ns, which lets the clock load a 0, so at a slow constrained slew its floor rises until the ramp starts after 2.1 ns (-1.81 ns at 2.5074 ns). At -40 C a bracket of sg13g2_sdfbbp_1 reached -3 ns at that slew, where the ramp would start before the fall and ngspice warned of PWL times that do not increase (design review row 69). Secant steps on the margin close it, the margin of an end that survives twice is halved (Illinois), and the search halves wherever a trial has lost the value or the output has switched fully. An estimate within 0.5 ps of an end is tried 0.25 ps from that end, so the written limit is the passing end of a bracket of 0.25 ps proved by both trials. A search that is not closed after 18 steps fails its point, and a failed point leaves its cell out. The relaxed run, on which the push-out is judged, is run once for each related-pin slew of a table (for a pulse width, each pulse slew) and shared by its points. It takes the middle constrained slew of the index (0.6408 ns), because slow internal nodes carry the constrained edge's history into the relaxed delay; so placed, it agrees with a run at each point's own constrained slew within 0.093 ps on sg13g2_dfrbp_1 (`tests/search_cells.rs`).

| quantity | measurement |
|---|---|
| delay, slew | 50 % to 50 %, 20 % to 80 %, straight input ramp whose 20 % to 80 % time is the index slew, both outputs of a flip-flop loaded alike |
| side states | a pre-run at one point finds the states that switch the output, and each table point keeps the largest delay and the largest slew over them. sg13g2_slgcp_1 passes the clock with GATE, SCE or both high, and its GCLK energy is the largest of the three as well |
| setup, hold, recovery | limit where the clock-to-output delay is 5 % over its relaxed value or the value is lost |
| removal, clock-gate enable | the output must stay below 10 % of the supply where it must stay off, and reach 90 % where it must pass |
| D to Q of the latch | GATE opens the latch by an edge 3 ns before D moves, as a clock opens it and as the power check sets the state. A latch held open from the start sits at its operating point, and at -40 C its D to Q rise energy came out 12.077 fJ against 11.759 fJ from the power check (+2.71 %), with D to Q 0.8 % slower; the energy rises from 11.663 fJ to 11.858 fJ as the edge moves from 1.4 ns to 40 ns after GATE opens, because the open latch still relaxes at -40 C (design review row 70) |
| setup and hold of the latch | setup where the D to Q delay, from a D edge before GATE falls, is 5 % over its relaxed value or Q does not take D. Its relaxed run is kept for each pair of D and GATE slews, because D to Q grows by 153 % to 155 % between the ends of the D slew index (`tests/search_cells.rs`). Hold where Q leaves its level by more than 10 % of the supply as D changes after GATE falls |
| minimum pulse width | the same 5 % push-out, and a full-swing GCLK pulse for the clock gate |
| scan flip-flop | the clock arc's side states are SCE low and high, with the data input that SCE does not select at 0 and 1, and each point keeps the slowest of the four and the largest energy. D, SCD and SCE are each timed with the other data pins at the levels that the table's `when` gives. Their setup and hold tables, and the recovery, removal and `non_seq` tables of RESET_B and SET_B, are searched from two starts, and each point takes the greater limit, because the limit depends on how the circuit reached the measured cycle and neither start demands the most in every table. In the moved start of a data deck a clock pulse at 0.5 ns first loads Q opposite to the value of the measured edge, and the pins then reach their levels by edges at 2 ns: of the levels that load that value, the deck takes those that leave the most pins to move, a setup's constrained pin moving only at its own edge and SCE last. The moved start of an asynchronous deck starts D, SCD and SCE at the other level and moves them at 2 ns. In the held start D, SCD and SCE keep their levels from time zero, except for a hold's own pin, which the preclock takes at its other level and which moves at 2 ns, as in a scan shift. Held from time zero, the multiplexer and a node behind it start at their DC operating point, which a moved pin does not bring them back to, and at -40 C the hold of SCD falling and the removal of SET_B came out 7.5 ps to 14.7 ps short of what the cell needs once a pin has moved. From the moved start alone, the hold of SCE rising (when `!D * SCD`) came out 13.2 ps to 17.7 ps short after a scan shift at ss_m40C_1v08 and ss_125C_1v08, and the recovery of SET_B 6.3 ps to 7.2 ps short after a long preset at ss_m40C_1v08 (`tests/scan_start.rs`, on the files written before). On the files written now the same cases find -217.95 ps and -167.80 ps needed against -218.24 ps and -167.98 ps written for SCE at ss_m40C_1v08, -208.26 ps and -168.96 ps against -208.05 ps and -169.00 ps at ss_125C_1v08, and 133.64 ps and 71.13 ps against 133.09 ps and 71.19 ps for SET_B, all within the bound. The second start is tried once at the first start's limit (`decks/search_over.sp`) and searched upward only where it fails there, and a refinement centre stands only where it passes at the estimate plus the bound. Against the files written from the moved start alone, the held start raised eight tables at all three corners, the setup of SCD falling, the setups of SCE falling and the holds of SCE rising in both modes, the recovery of SET_B and its `non_seq_hold_rising`, by up to 64.3 ps at ss_125C_1v08, 52.2 ps at ss_m40C_1v08 and 61.7 ps at ss_150C_1v08 (the hold of SCE rising when `!D * SCD`); the other fourteen tables moved by 1.0 ps at most |
| non_seq_setup_rising, non_seq_hold_rising | SET_B and RESET_B both low from the start with CLK low, RESET_B rises at the related slew and SET_B at the offset before it (setup) or after it (hold). Setup where the SET_B to Q fall delay is 5 % over its relaxed value or Q does not end low; the relaxed run is kept for each pair of slews, because the arc starts at the constrained pin. Hold where Q leaves its high level by more than 10 % of the supply. The push-out alone does not serve: near the limit Q falls through 50 % and returns high, so the value is judged too |
| pin capacitance | input source charge over the swing, rise and fall apart, at the 0.0966 ns slew, in the first power state of the pin |
| internal power | supply energy per event less leakage and the load's CV², over two settling times of the output after its edge (into 0.3 pF one settling time caught 17.45 fJ of sg13g2_dfrbp_1's CLK to Q energy and two 21.07 fJ, `tests/energy_window.rs`). Leakage is read in a quiet window before the edge, at least 1.1 ns after any earlier edge. An input has one `when` group for each state of the other inputs and the stored value that can occur. An edge that moves no output is simulated in that state over the slew index, after one toggle of the pin there and back, and a run in which an output leaves its level by more than 10 % of the supply fails. An edge that switches an output is written as a scalar 0, because the output's internal power arc holds its energy, and so is an edge that cannot occur in the state (RESET_B rising with Q high) |
| output energy | the energy of an output event stands whole on each output that switches in it (Q and Q_N), because sign-off compares each pin's energy with the whole event; a power tool that adds the output arcs of one event counts it twice. A clear or preset arc has a `when` group for every state of the other inputs in which it moves Q. sg13g2_sdfbbp_1's states share the tables of the state that passes the same level to the master latch (scan pins low, D at the selected level); every state is simulated at two points and must lie within 1 % or 0.05 fJ of its class, and the farthest of each class is listed in the characterisation report |
| clear energy | RESET_B falling with Q high, one group for each level of CLK and D on Q (fall) and Q_N (rise), related to RESET_B |
| min_capacitance, max_capacitance | the least and the largest load of the output's tables; max_capacitance is lowered, with a comment giving the reason, to the load at which an output transition behind the largest input slew reaches 2.5074 ns, the largest slew of the index |
| leakage | power from all sources 200 µs after the state is set, per state, which must lie within 0.5 % of the power at 100 µs, because floating nodes drift for microseconds. A state that still moves is run again with its time axis doubled (windows and time step too, the input edges unchanged), up to four times (3.2 ms), and one still moving then is an error. At -40 C sg13g2_dfrbp_1 leaks about 22 pW, a hundredth of its 125 C figure, and seven of its twelve states still fell by 0.62 % to 1.35 % between 100 µs and 200 µs. One state, held to 3.2 ms, read 22.05, 21.75, 21.61, 21.53, 21.50 and 21.48 pW at 0.1, 0.2, 0.4, 0.8, 1.6 and 3.2 ms, alike with `abstol` at 1e-12 and 1e-15 (design review row 67) |


The hold decks of the clock gates start with a clock pulse at 0.5 ns whose GCLK is the opposite of the measured one, and GATE and SCE then reach their levels by edges at 2 ns. In the hold decks of the latch D reaches its level at 1 ns through the open latch. Each of these hold tables is also searched with the enables or D held from time zero, and takes the greater limit. The held start raised the hold of GATE falling on sg13g2_slgcp_1 by up to 7.57 ps at ss_m40C_1v08, 1.85 ps at ss_125C_1v08 and 0.63 ps at ss_150C_1v08, and left the files of sg13g2_lgcp_1 and sg13g2_dlhq_1 as they were. Held at their levels from time zero, a node of the clock gate's NAND stack and one of the latch's feedback start at their DC point, and the holds of GATE falling on sg13g2_lgcp_1 and of D falling on sg13g2_dlhq_1 came out 8.01 ps and 7.50 ps short at -40 C at 0.174 ns on both axes (`tests/gate_start.rs`, on the files written before). The setup decks of the clock gates still hold GATE and SCE from time zero, and their tables do not cover an enable that was high at the clock pulse before the measured edge, fell while CLK was low and rises again. From that start the setup of a rising enable of sg13g2_lgcp_1 and sg13g2_slgcp_1 needs 24.0 ps to 26.7 ps more at ss_m40C_1v08 and 17.7 ps to 19.5 ps more at ss_125C_1v08, past the 5 % or 2 ps bound (0.174 ns on both axes, `cargo test --release --test moved_start_gates -- --ignored --nocapture`, whose setup rows stand as they were run on the files before the holds were characterised again, because the setup decks are unchanged).
Delay, slew and power tables start on the kit's seven slews (0.0186 ns to 2.5074 ns) and on the seven loads of the cell's description, which sit at the positions of the kit's index for that cell (0.001 pF to 0.3 pF, and 0.001 pF to 0.6 pF for the second drive sg13g2_dfrbp_2; `tests/kit_loads.rs` holds them to the kit's file), constraint tables on four slews an axis (0.0186, 0.174, 0.6408 and 2.5074 ns). Refinement looks at the centre of every grid cell against the bilinear estimate, with a bound of 2.5 % or 1 ps. A delay, slew or power centre is simulated. A constraint centre is tried twice, at the estimate plus the bound, where the cell must meet the definition, and at the estimate minus the bound, where it must not, and only a centre that fails this is searched in full. The bound of the two trials is taken as 2.5/102.5 of the estimate, so that an accepted centre lies within 2.5 % of the value it would have had. Where a centre misses, the axis that explains the miss gains the midpoint: each axis is ranked by its divided second difference times the cell width squared over 8, and the other axis is split too only where a quarter of the first part and the whole second part would still miss. Refinement stops after four rounds, and an axis stops growing at 25 points while the other goes on. Every centre still over the centre bound is listed in the characterisation report with its error. A centre past the 5 % or 2 ps of the unseen-point gate leaves the cell out of the written library, and one between the two bounds is reported and kept.

The characterisation report gives, for each cell, the ngspice CPU and the transients by arc kind (counted in the logs of the decks that ran), the table points, grid searches and centres tried and accepted.

The pool runs one ngspice process per worker, each in its own run folder with the kit's `.spiceinit`, and keeps a result under the SHA-256 of the deck text, every file it loads (followed through nested includes), the `.spiceinit`, the OSDI binaries, `PDK_ROOT` and the ngspice version. Only a run that exited cleanly, printed no warning or unknown line and gave every expected value is kept.

## Checks

Every check reads the written Liberty and simulates it again, and all but the unseen-point check do so from decks of their own, written apart from the characterisation templates. Every report has the same frame around its own body. It opens with the command that made it, the corner, one line for each Liberty file that the check read, and the caveat of an extrapolated corner, and its last line is the verdict:

    # made by: nejit -j 2 check capacitance --corner corners/ss_125C_1v08.toml --cells tests/cases/capacitance/lgcp.list --lib lib
    # corner ss_125C_1v08 (1.08 V, 125 C)
    # checked sg13g2_lgcp_1.lib sha256 89b864fc8bfb1caac28ae2cc6b1204c4842c2f8968702b79ff3fd977bdaa6466
    ...
    capacitance: 4 figures, 4 within the bound: PASS

Every check takes its cells from `--cells` (default `cells/all.list`) and fails naming every listed cell whose file is missing from the corner's folder, and the paths and mapping checks do the same for the cells of their designs. Before anything is simulated, every check reads each file's header and fails unless `nom_process` is 1, `nom_temperature` and `nom_voltage` are the corner's, and the default `operating_conditions`, named after the corner, give process 1 and the same temperature and voltage within 1e-6 (`tests/headers.rs`). The process is written as 1 at every corner, so the header does not tell one MOS section from another, and the model sections stand only in the library's `comment`.

The verdict line starts with the check's name as on the command line. It reads PASS only when every figure is within the bound and there is at least one, and a check that could not run ends in `0 figures, 0 within the bound: FAIL`.

| check | one figure of the verdict |
|---|---|
| unseen | one point off the grid |
| constraints | one table at its middle grid point |
| power | one energy or leakage figure |
| capacitance | one pin edge, or a pin's plain `capacitance` against the mean of its two charges |
| paths | one endpoint |
| mapping | one cell count, the equivalence proof, or one cell's trace; each problem counts as a figure that misses |

`.ci/run` runs each check on the library it has just built, the CI sample sg13g2_dfrbp_1 with the committed files of the other cells, and fails on any miss. The unseen-point and power checks are the exception, because they cost most: CI runs them on the CI sample only (the whole power check of the six cells took 1,463 s of a 2-core CI run of 3,590 s, design review row 62). A committed library is therefore held to its committed reports. `tests/committed_reports.rs` requires, for every corner folder under `lib/` and every check, that `reports/CHECK_CORNER.txt` names that corner, names every `.lib` file of the folder exactly once with the sha256 of the file as it stands, names no other file, and ends in a pass (`checks::report_covers`). A report made on a cell list covers a folder only when the list holds every cell of the folder. The reports of the three corners were made again, each by the command on its first line, once sg13g2_sdfbbp_1 had been characterised again.

| check | simulated again | bound | committed library at ss_125C_1v08 |
|---|---|---|---|
| unseen | delay, slew and constraint tables at fixed-seed points off the grid, through the characterisation decks | 5 % or 2 ps | 363 of 363 points within; worst by class: delay −0.90 %, slew +0.66 %, setup and hold +2.55 % (sg13g2_sdfbbp_1 SCD setup rise), recovery and removal +1.62 %, pulse width −2.45 % (`reports/unseen_ss_125C_1v08.txt`) |
| constraints | every constraint table at its middle grid point, at the written limit plus 1 ps (must meet the definition) and minus 1 ps (must not) | the definition | 65 of 65 tables, the non_seq tables of sg13g2_sdfbbp_1 among them (`reports/constraints_ss_125C_1v08.txt`) |
| power | every internal power group at the middle grid point of its table, rise and fall apart, and every leakage state | 2 % or 0.1 fJ, leakage 3 % | 1,066 of 1,066 figures; energy groups past 2 % (−7.11 % to +6.01 %) lie within 0.1 fJ, leakage within 0.01 % (`reports/power_ss_125C_1v08.txt`) |
| capacitance | every input pin driven by an ideal step through 10 kohm, its charge taken from the resistor's voltage | 10 % | 57 of 57 figures, 38 pin edges and the plain `capacitance` of 19 pins; largest +2.91 % (sg13g2_sdfbbp_1 SCD fall), the plain `capacitance` at most −2.10 % (sg13g2_lgcp_1 GATE, `reports/capacitance_ss_125C_1v08.txt`) |
| paths | OpenSTA against one ngspice run of `tests/cases/paths/path.v` with its parasitics | 10 % | 46 of 46 endpoints, worst +5.36 % at ff1/CLK rise, with the files of the four cells added since (`reports/paths_ss_125C_1v08.txt`) |
| mapping | Yosys maps `tests/cases/mapping/design.sv` onto the six files and proves it equal to the design; each cell's kit netlist is traced in ngspice | counts, a closed proof, every traced event explained | pass, six cells (`reports/mapping_ss_125C_1v08.txt`) |

At ss_m40C_1v08 the same checks gave, each from the report named:

| check | committed library at ss_m40C_1v08 |
|---|---|
| unseen | 363 of 363 points within; worst by class: delay −1.58 % (sg13g2_lgcp_1 GCLK fall), slew +1.86 % (sg13g2_lgcp_1 GCLK rise), setup and hold +2.56 % (+0.94 ps, sg13g2_slgcp_1 SCE hold fall), recovery and removal −1.91 % (−4.57 ps, sg13g2_sdfbbp_1 RESET_B recovery), pulse width −1.88 % (sg13g2_dfrbp_2 RESET_B) (`reports/unseen_ss_m40C_1v08.txt`) |
| constraints | 65 of 65 tables (`reports/constraints_ss_m40C_1v08.txt`) |
| power | 1,066 of 1,066 figures; the 81 energy figures past 2 % (−133 % to +5.17 %, all of them input-pin groups of at most 2.74 fJ) lie within 0.1 fJ, and leakage within +0.46 % of the operating point (`reports/power_ss_m40C_1v08.txt`) |
| capacitance | 57 of 57 figures, largest +5.62 % (sg13g2_sdfbbp_1 SCD fall), the plain `capacitance` at most +2.31 % (sg13g2_sdfbbp_1 SCE, `reports/capacitance_ss_m40C_1v08.txt`) |
| paths | 46 of 46 endpoints, worst +5.73 % at ff1/CLK rise; the latch path lat1/Q rise −3.86 % and ff5/D rise −4.19 % (`reports/paths_ss_m40C_1v08.txt`) |
| mapping | the counts and the proof pass, and the six kit netlists traced in ngspice at -40 C are explained by their Liberty models (`reports/mapping_ss_m40C_1v08.txt`) |

At ss_150C_1v08, where every report states that the models are extrapolated:

| check | committed library at ss_150C_1v08 |
|---|---|
| unseen | 363 of 363 points within; worst by class: delay −0.89 % (sg13g2_dfrbp_1 Q_N rise from CLK), slew −0.70 % (sg13g2_dfrbp_1 Q_N fall from CLK), setup and hold −2.73 % (−1.29 ps, sg13g2_slgcp_1 SCE setup fall), recovery and removal −2.49 % (−2.52 ps, sg13g2_sdfbbp_1 SET_B removal), pulse width −2.54 % (sg13g2_sdfbbp_1 CLK high) (`reports/unseen_ss_150C_1v08.txt`) |
| constraints | 65 of 65 tables (`reports/constraints_ss_150C_1v08.txt`) |
| power | 1,066 of 1,066 figures; the 43 energy figures past 2 % (−8.88 % to +6.08 %, all of them input-pin groups of at most 1.03 fJ) lie within 0.1 fJ, and leakage within 0.01 % of the operating point (`reports/power_ss_150C_1v08.txt`) |
| capacitance | 57 of 57 figures, largest +4.58 % (sg13g2_sdfbbp_1 SCE rise), the plain `capacitance` at most +3.14 % (sg13g2_sdfbbp_1 SCE, `reports/capacitance_ss_150C_1v08.txt`) |
| paths | 46 of 46 endpoints, worst +5.00 % at ff1/CLK rise; the latch path lat1/Q rise −2.12 % and ff5/D rise −2.47 % (`reports/paths_ss_150C_1v08.txt`) |
| mapping | the counts and the proof pass, and the six kit netlists traced in ngspice at 150 C are explained by their Liberty models (`reports/mapping_ss_150C_1v08.txt`) |

### Error by corner

The worst figure of each accuracy check at each corner, as a share of its bound where the bound has two parts. The constraint tables are judged off the grid by the unseen-point check (its setup and hold, recovery and removal and pulse-width classes) and at their middle point by the constraint check. The kit median is sign-off's median error of the delay, slew and power entries against the kit's `sg13g2_stdcell_slow_1p08V_125C.lib`, which exists for ss_125C_1v08 alone.

| figure | ss_125C_1v08 | ss_m40C_1v08 | ss_150C_1v08 |
|---|---|---|---|
| unseen, delay and slew | −0.90 % delay (18 % of the bound) | +1.86 % slew (37 %) | −0.89 % delay (18 %) |
| unseen, constraint tables | +2.55 % (+3.56 ps) sg13g2_sdfbbp_1 SCD setup rise (51 %) | +2.56 % (+0.94 ps) sg13g2_slgcp_1 SCE hold fall (47 %) | −2.73 % (−1.29 ps) sg13g2_slgcp_1 SCE setup fall (55 %) |
| constraints at limit ± 1 ps | 65 of 65 tables | 65 of 65 | 65 of 65 |
| timed path, worst endpoint | +5.36 % ff1/CLK rise | +5.73 % ff1/CLK rise | +5.00 % ff1/CLK rise |
| kit median, delay, slew and power | 2.1552 % of 4,692 entries (at most 25 %), sg13g2_dfrbp_2 furthest at 3.07 % | no kit table | no kit table |
| reports | `reports/unseen_ss_125C_1v08.txt`, `constraints_ss_125C_1v08.txt`, `paths_ss_125C_1v08.txt`, `signoff_reference.txt` | `reports/unseen_ss_m40C_1v08.txt`, `constraints_ss_m40C_1v08.txt`, `paths_ss_m40C_1v08.txt` | `reports/unseen_ss_150C_1v08.txt`, `constraints_ss_150C_1v08.txt`, `paths_ss_150C_1v08.txt` |

`reports/signoff_reference.txt` was made by `signoff run signoff/stdcells.toml --only reference -v`, which prints the median that the whole run judges. The constraints, whose definitions vary between characterisers, lie 15.4 % from the kit's at the median and are not judged there.

CI checks no corner's committed files afresh beyond its sample at ss_125C_1v08: every corner folder under `lib/` is held to its committed reports by `tests/committed_reports.rs`, and sign-off simulates the delay and slew tables of all three corners again.

The constraint check uses the characteriser's stored states, side inputs and judged outputs, written anew, and runs the relaxed run at the point's own slews. Its transients keep the search decks' largest time step of 50 ps (`--max-step-ps`), because on the flattest push-out curves (0.045 % a ps on D hold rise of sg13g2_dfrbp_1, from its two rows) the time grid alone moves the crossing by more than 1 ps. At a 10 ps step one table fails its ±1 ps (`reports/constraints_10ps_ss_125C_1v08.txt`), and at 2 ps three fail and the RESET_B pulse width is undecided because ngspice stops on too small a time step (`reports/constraints_2ps_ss_125C_1v08.txt`). The written limits therefore carry about 1 ps to 2 ps of numerical spread on those tables, where it moves the clock-to-output delay by less than 0.1 %. Off the grid the unseen-point check holds the tables.

A table is found by its pin, related pin, timing type, table name and `when`, where two `when`s are equal if they are the same function of their pins, so the two SCE tables of sg13g2_sdfbbp_1 (`(!D * SCD)` and `(D * !SCD)`) are checked apart and a table whose `when` is missing or does not parse fails. The removal of SET_B and its `non_seq_hold_rising` against RESET_B are judged on Q's lowest point after the state is set, which must stay above 90 % of the supply.

The power check sets each state by input edges from all inputs low, found on a model of the cell read from its Liberty. A flip-flop's asynchronous pins that the state holds low stay asserted from the start, and the others are released first, the preset pin before the clear pin, as a circuit leaves reset. A clear released and asserted again 3 ns before the edge left sg13g2_sdfbbp_1 drawing a decaying current for tens of nanoseconds (design review row 61). A `when` that does not parse or that no sequence reaches fails. An edge that moves no output is measured after one toggle of its pin there and back, as the characteriser measures it, because a floating node can hold charge from how the state was set. An edge written as a scalar 0 passes only where no state of the model lets that edge leave the outputs still. The energy is the supply energy over the edge and 1.5 ns plus 20 ps/fF after it, less the static current of the nanosecond before the edge and the C V² of each output that rises. The transient steps at a hundredth of the input ramp, because at a tenth a 5 fF capacitor from VDD to the input came out 0.8 % over its C V² (`tests/power_check.rs`). A leakage state is set by a transient, its internal nodes and outputs start a `.op` through `.nodeset`, and the outputs of the operating point must sit on the rails that the `when` gives. The two stored states of sg13g2_dfrbp_1 with its inputs low come out at 2364.6 pW and 3143.8 pW, each on its own row.

A flip-flop with both clear and preset takes its stored value while both are asserted from `clear_preset_var1` and `clear_preset_var2`. Only opposite values (H and L, or L and H) fit the model of one stored bit and its inverse, and any other pair, or a missing one, fails the cell. With all inputs low, where every state sequence starts, sg13g2_sdfbbp_1 therefore holds Q high.

The tests of the constraint, capacitance and power checks that run over every cell of the corner read the folder named by `NEJIT_LIB` in place of `lib/` where it is set.

The mapping check reads each cell's behaviour from the `ff`, `latch`, `statetable` and `function` groups with its own reader, because Yosys 0.69 `read_liberty` reads no statetable and stops at the clock gate's internal pin. The design and the mapped netlist go on one global clock (`clk2fflogic`), and `sat -tempinduct` must close the proof from reset within 8 steps. `dfflibmap` takes a flip-flop's output from the pin whose function is `IQ`, so a library with IQ and IQN swapped maps consistently and still proves equal. Each cell's kit netlist is therefore simulated in ngspice on four Euler tours of its input cube in fixed-seed order, one input change every 2 ns, with the outputs sampled 1.8 ns after each change (below 10 % of the supply reads 0, above 90 % reads 1, between fails), and `sat` must find a starting state of the Liberty model that gives every sample. A six-input cell (sg13g2_sdfbbp_1) runs its tours in two transients of two tours, each from a fresh start, because ngspice's `alter` takes about a thousand words and one input of the whole trace would need 513 waveform points.

The design holds one part for each kind of cell. Yosys infers all but the scan flop from RTL:

| part of `design.sv` | cell | count | mapped by |
|---|---|---|---|
| stage, bank_a, bank_b, bank_c | sg13g2_dfrbp_1 | 16 | `dfflibmap`, which takes the smaller of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 (same pins) |
| bank_a, bank_b enables | sg13g2_lgcp_1 | 2 | `clockgate -liberty` |
| bank_c enable `load_c \| test_en` | sg13g2_slgcp_1 | 1 | `clockgate`, then `extract` with `synth/test_enable.v` |
| view, a latch open while view_open is high | sg13g2_dlhq_1 | 4 | `dfflibmap` |
| flag, a scan flop with asynchronous set and reset | sg13g2_sdfbbp_1 | 1 | placed as an instance |

`clockgate` prefers the gate with fewer test pins and ties a test pin low, so it places sg13g2_lgcp_1 on every enable. A gate whose enable comes only from an OR of two signals is then replaced by sg13g2_slgcp_1, with the second operand of the OR on SCE. The slang frontend stops at a flop with both an asynchronous set and reset ("multiple asynchronous loads unsupported"), and `dfflibmap` takes no cell whose `next_state` is an expression. The scan flop is therefore an instance in the design, and for the proof `tests/cases/mapping/twins.v` replaces it by its RTL, read by `read_verilog`, with set taking priority. The base case of the proof starts in reset with view_open high, because the latches power up unknown.

An `ff` or `latch` with both `clear` and `preset` is modelled as one asynchronous load, because Yosys takes one asynchronous control a process. While both are active the variables take the values of `clear_preset_var1` and `clear_preset_var2` (L, H, N for the value before, T for its complement, X for a free value each step), and a simultaneous release keeps the value IQ showed. The kit netlist of sg13g2_sdfbbp_1 gives Q = 1 and Q_N = 0 with RESET_B and SET_B both low, which is H and L, and the stand-in files under `tests/cases/mapping/stand_in/` state these values. The stand-ins hold the behaviour groups and pins of the four new cells and no table. `tests/mapping_function.rs` takes the library from `NEJIT_LIB` (default `lib/`) and a stand-in only for a cell that has no file there.

### The timed path

The path design `tests/cases/paths/path.v` holds all six cells, so the check needs every one of their files in the corner's folder.

| instance | cell | connections |
|---|---|---|
| icg1, icg2 | sg13g2_lgcp_1 | GATE tied high; icg1 takes CLK and drives icg2, ff1 and ff2, icg2 drives ff3 and ff4 |
| icg3 | sg13g2_slgcp_1 | takes CLK beside icg1 and drives ff5 and ff6; SCE tied high, GATE from the port EN, which ngspice holds at 0 V |
| ff1 to ff4 | sg13g2_dfrbp_1 | a shift chain from DIN to QOUT, RESET_B tied high |
| lat1 | sg13g2_dlhq_1 | GATE tied high; D from ff1's Q, Q to ff5's D |
| ff5 | sg13g2_dfrbp_2 | Q to ff6's SCD, RESET_B tied high |
| ff6 | sg13g2_sdfbbp_1 | SCE, RESET_B and SET_B tied high, D tied low, Q to QSCAN |

Every net has parasitics, each SPEF node one capacitor on one ngspice node. DIN carries one pulse, which moves one flip-flop a cycle, and each endpoint is a rise or fall of a pin in the cycle in which the pulse reaches it.

OpenSTA 3.1.0 handles these tie-offs in its own way, as small netlists run through it show:

| construction | OpenSTA |
|---|---|
| latch GATE tied to 1'b1, or set_case_analysis 1 | the latch counts as open and D to Q is timed as a combinational arc, so the late arrival at Q is that at D plus the D to Q delay and the path starts at the flip-flop that launched the data; no early arrival passes the latch, and the slew at Q and the wire delays behind it come from the GATE to Q arc alone, so they are zero |
| latch GATE tied to 1'b0 | the latch counts as closed and the path ends at its D |
| latch GATE on the clock | the latch is a startpoint that borrows time from its D, and the early arrival at Q comes from GATE |
| clock gate GATE tied to 1'b0, or set_case_analysis 0, with SCE tied to 1'b1 | GCLK counts as constant 0 and CLK to GCLK is disabled, because constant propagation looks at a clock gate's clock and enable pins and not at its test pin |

The latch is therefore tied open, and icg3's enable is a port that OpenSTA leaves free. `report_arrival` alone reports nothing behind the latch, because latch outputs wait for a second pass of the search, so `sta/paths.tcl` runs the full search (`sta::find_timing -full_update`) before it reports.

### Pin capacitance and the timed path

The capacitance check drives each input from an ideal step through a resistor and gives two values: the charge through the resistor over the swing, which is the definition written, and the effective capacitance of the 50 % delay behind the resistor (t50 over R ln 2). `nejit check capacitance --effective DIR` writes a copy of the library with the effective values. Side by side, in fF, from `reports/capacitance_ss_125C_1v08.txt` (the kit's slow_1p08V_125C values are read for comparison only):

| pin | written rise, fall | charge | effective rise, fall | kit rise, fall |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK | 3.552, 3.552 | 3.557 | 2.486, 2.415 | 2.787, 2.355 |
| sg13g2_dfrbp_1 D | 1.626, 1.627 | 1.630 | 1.050, 1.108 | 1.340, 1.587 |
| sg13g2_dfrbp_1 RESET_B | 3.642, 3.561 | 3.554 | 3.353, 3.578 | 4.739, 4.807 |
| sg13g2_lgcp_1 CLK | 5.243, 5.227 | 5.214, 5.144 | 4.105, 4.216 | 4.596, 4.576 |
| sg13g2_lgcp_1 GATE | 2.873, 2.862 | 2.956, 2.903 | 2.175, 2.094 | 2.295, 2.040 |

Under the written charge the worst endpoint of the path design is ff1/CLK rise at +5.36 %. The clock endpoints behind the first level of gating (icg1 and icg3) lie between +3.79 % and +5.36 %, those behind icg2 between +0.69 % and +1.07 %, and every data endpoint between −1.38 % and −3.42 % (`reports/paths_ss_125C_1v08.txt`). The D to Q arc of the open latch, the arrival at lat1/Q less that at lat1/D, is 0.3883 ns rise and 0.3382 ns fall in OpenSTA against 0.3977 ns and 0.3443 ns in ngspice. OpenSTA carries lat1/Q's arrival to ff5/D unchanged, with a slew of zero, where ngspice adds 4.3 ps and 4.4 ps of wire.

The effective values were compared on the design before the latch and the scan path were added, with two levels of clock gating and four flip-flops (commit d8836df). There the worst endpoint under the charge was ff1/CLK rise at +5.39 %, the first gate's output icg1/GCLK +5.32 % (rise) and +4.35 % (fall), and the second gate's output icg2/GCLK +0.96 % and +0.66 %. Under the effective values icg1/GCLK came to +0.44 % and −0.23 %, but icg2/GCLK went to −4.49 % and −5.02 %, and the data endpoints to −6.36 % at worst (ff3/Q rise), because OpenSTA's clock-to-Q of the flip-flops is fast under both definitions and the late clock of the charge values had hidden it (`reports/paths_effective_ss_125C_1v08.txt`, library made by the capacitance check's `--effective build/capacitance/effective`). Most of a pin's Miller charge flows after its 50 % crossing, so the charge overstates the load that the driving gate sees before its own 50 % point. The charge is kept, because it gives the smaller worst error over the path (5.39 % against 6.36 %) and it is the definition by which sign-off compares pin capacitance within a factor of 1.35, which D of sg13g2_dfrbp_1 would miss under the effective value (1.630 against 1.050 fF).

## Timing at the three corners

`sta/corners.tcl` sets up OpenSTA as a user of the written cells would for all three corners in one session. It names the corners with `define_corners`, reads each corner's six files with `read_liberty -corner`, links `tests/cases/paths/path.v` once and reads its parasitics with `read_spef -corner` for each corner. It then reports the worst setup path and the arrivals at the endpoints of the timed path at every corner, and under ss_150C_1v08 it prints the caveat of that corner:

    sta -no_init -no_splash -exit sta/corners.tcl

`nejit sta corners` runs the script, fails on any OpenSTA warning or error, and holds every arrival of each corner within 0.001 ns of a session that reads that corner's files alone (`reports/sta_corners.txt`, `tests/sta_corners.rs`). The parasitics must be read once for each corner. Read once without `-corner`, OpenSTA 3.1.0 reduces the wires of every corner with the pin loads of the first, and the arrivals at -40 C moved by up to 1.12 ps, which the test plants and catches.

OpenSTA links an instance to the cell of the first library read and times it from the last one read. The kit's `sg13g2_stdcell_slow_1p08V_125C.lib` read beside the written 125 C files therefore gives 72 warnings in either order: 24 of Warning 1110 for VDD and VSS, which are pg_pins only in the written cells, and 48 of Warning 1111 for arcs of sg13g2_sdfbbp_1 whose `when` differ. The timing is then a mix. With the written files read last, five cells time from them but sg13g2_sdfbbp_1 keeps the kit's CLK to Q arc (ff6/Q at 0.87819 ns against 0.83301 ns from the written files alone), and with the kit read last every arrival is the kit's. `suppress_msg` hides the warnings and leaves the mix. `sta/with_kit.tcl` combines the written cells with the kit's others at one corner. It writes a copy of the kit's Liberty without the cells whose files stand in `lib/CORNER/` (into `kit_copy_dir`, default `build/`), reads the copy and then the written files, and stops unless each written cell then has exactly one model:

    set corner ss_125C_1v08
    source sta/with_kit.tcl
    read_verilog design.v

The path design then times exactly as from the written files alone, and kit-only cells such as sg13g2_buf_1 link to the kit (`tests/sta_with_kit.rs`). The kit has a 1.08 V Liberty at 125 C only, so the recipe serves ss_125C_1v08, and in a session of several corners OpenSTA stops with Error 1112 for a kit cell that has no library at the other corners. A cell whose written file is missing from the folder stays in the copy and is timed from the kit without a warning, so the instances of the six cells should be checked with `get_lib_cells -of_objects`.

The CLK to Q arcs show where each order takes its tables. `tests/sta_with_kit.rs` times a netlist of one sg13g2_dfrbp_1 and three sg13g2_sdfbbp_1 (SCE tied low, tied high and driven from a port), each clock and output on a net of its own, at the grid point 0.0966 ns and 0.0234 pF of ss_125C_1v08, and traces every arrival to the file and arc whose table value it equals. CI prints its table. The two files differ at every arc there (sg13g2_dfrbp_1 rise 0.40514 ns written against 0.42911 ns in the kit, sg13g2_sdfbbp_1 0.56832 ns against 0.61315 ns).

| reading order | Warning 1110, 1111 | sg13g2_dfrbp_1 | sg13g2_sdfbbp_1 |
|---|---|---|---|
| kit's file, then the written files | 24, 48 | written | written with SCE tied low; the kit's arc with `when : "SCE"` with SCE tied high; with SCE driven the late arrival is the kit's and the early one the written file's |
| written files, then the kit's file | 24, 48 | kit | kit |
| `sta/with_kit.tcl` | 0, 0 | written | written |

The written sg13g2_sdfbbp_1 has one CLK to Q arc without a `when`, which keeps the slowest of its SCE and data side states at each point (Method), and the kit's cell has a second one with `when : "SCE"`. OpenSTA keeps an arc whose `when` the other file lacks from the first file read, and drops the arc without a `when` where a tie makes the other arc's `when` true. A doubled CLK to Q value planted in a copy of either written file moves exactly the arrivals that the table attributes to it.

### The written cells beside the kit in synthesis and power

In a flow the kit's Liberty is read first, as the copy without the written cells that `sta/with_kit.tcl` writes, and the written files of the corner after it. The ihp-sg13g2 platform's `config.mk` does not read `ADDITIONAL_LIBS` into synthesis or timing. It sets `LIB_FILES ?= $(TYP_LIB_FILES)`, the kit's 1.20 V 25 C file, and adds only `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` and `ADDITIONAL_FAST_LIBS` to the lists of the three corners, where files named in `ADDITIONAL_SLOW_LIBS` are read after the whole kit file and give the mix described above. A design's `config.mk` can therefore set `LIB_FILES` to the kit copy followed by the written files. This was read from the flow's files, and the flow's `make` was not run.

`dfflibmap` maps each flip-flop onto the smallest cell that fits among the files it is given. With the kit's file given as well, in either order, it maps all 35 flip-flops of gcd onto the kit's sg13g2_dfrbpq_1, which is not characterised here. Flip-flops are therefore mapped with the written files alone and the logic with the kit's file (`synth/gcd_with_kit.tcl`):

    dfflibmap -liberty lib/ss_125C_1v08/sg13g2_dfrbp_1.lib -liberty lib/ss_125C_1v08/sg13g2_dfrbp_2.lib ...
    abc -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

The flow passes `DFF_LIB_FILE` to `dfflibmap` as its only file, and naming `lib/ss_125C_1v08/sg13g2_dfrbp_1.lib` there also maps gcd onto 35 sg13g2_dfrbp_1. No latch of gcd survives `synth -flatten` in Yosys 0.69, so the latch was not mapped this way.

The written internal power is the supply energy of an event less leakage and the load's CV², as Liberty defines it, and a power tool adds the load's energy as switching power. The kit's output tables hold the load's energy as well. Its CLK to Q energy of sg13g2_dfrbp_1 at 0.0186 ns grows by 174.562 fJ (rise) and 173.488 fJ (fall) from 0.001 pF to 0.3 pF, where ½·0.299 pF·(1.08 V)² is 174.377 fJ, and the written tables grow by 0.968 fJ and 0.962 fJ over the same loads. On gcd most of the difference has another cause. OpenSTA 3.1.0 counts an input pin's internal_power group without a `when` at full weight on top of that pin's groups with a `when`, and the kit's sg13g2_dfrbp_1 has such a group on CLK, D and RESET_B. Note also that the written file puts the whole energy of a clock event on both Q and Q_N (Method), and OpenSTA adds the two. `synth/kit_flow.sh` synthesises gcd this way, times it at a 5 ns clock with input activity 0.1 in both sessions and writes `reports/kit_flow_ss_125C_1v08.txt` (`tests/kit_flow.rs`):

| gcd at 5 ns, input activity 0.1 | kit copy, then written files | kit's file alone |
|---|---|---|
| gcd internal, switching | 260.563 µW, 100.426 µW | 512.027 µW, 102.951 µW |
| 35 flip-flops internal, switching | 167.673 µW, 26.342 µW | 419.139 µW, 26.342 µW |
| one flip-flop (`_449_`), internal | 3.759 µW | 10.491 µW |
| its CLK pin (of which groups without `when`) | 1.130 µW (0) | 6.703 µW (5.160 µW) |
| its Q, Q_N | 1.293 µW, 1.261 µW | 1.946 µW, 1.475 µW |

gcd's switching power differs by 2.5 µW because the nets into the flip-flops see the written input capacitance in one session and the kit's in the other.
