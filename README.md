# Nejit

Nejit re-characterises cells of the IHP SG13G2 standard-cell library for automotive clock paths, at junction temperatures and drooped supplies that the kit's shipped corners do not cover. It fills SPICE deck templates, runs ngspice 45 on the kit's PSP models and the kit's own cell netlists, and writes Liberty that OpenSTA and Yosys read. Every number in its output comes from its own ngspice runs, and a failed run is an error, never a default value.

The corners are 0.9 of the nominal supply read from the header of `sg13g2_stdcell_typ_1p20V_25C.lib` (1.2 V, so 1.08 V) with the `mos_ss` models:

| corner | temperature | state |
|---|---|---|
| ss_125C_1v08 | 125 C | sg13g2_dfrbp_1 and sg13g2_lgcp_1 written by the command that heads `reports/characterise_ss_125C_1v08.txt`; in CI's `signoff run signoff/stdcells.toml` every item of theirs passes, and the run stays open on the cells and corners not written yet |
| ss_m40C_1v08 | -40 C | not characterised yet |
| ss_150C_1v08 | 150 C | not characterised yet; every output of this corner states that the models are extrapolated above 125 C |

What is not built or not met yet stands in `signoff/pending`, which CI prints.

## Set-up

Both commands assume a fresh machine of the project's kind, with ngspice, OpenSTA (`sta`), Yosys, the kit in `$PDK_ROOT` (default `/opt/pdk`) and Rust under `/root/.cargo`.

Main job, on the default corners (`corners/`) and cells (`cells/first.list`), writing `lib/CORNER/CELL.lib`:

    cargo run --release -- run

Tests:

    cargo test --release

`bash .ci/run` does what CI does: it installs what is missing, runs the tests, characterises the CI sample afresh, runs the own checks and the sign-off, and prints the pending list and its time by part.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/stdcells.toml` simulates the written Liberty again and compares it with the kit's tables; only its last line `SIGNOFF PASS` is signed off. `signoff/stdcells.limits.toml` is locked and comes from the shared lock, and `signoff/pending` may only narrow the locked rows.

## Commands

| command | does |
|---|---|
| `nejit characterise --corner corners/C.toml --cells LIST --out DIR` | characterises the cells of LIST at one corner into DIR/C/ |
| `nejit run` | every cell of `cells/first.list` at every corner of `corners/` |
| `nejit check unseen --corner C --lib DIR` | delay, slew and constraint tables at fixed-seed points off the grid against fresh runs, 5 % or 2 ps |
| `nejit check paths --corner C --lib DIR` | OpenSTA arrivals on `tests/cases/paths/path.v` against one ngspice run of the same netlist, 10 % |
| `nejit check mapping --corner C --lib DIR` | Yosys maps `tests/cases/mapping/design.sv` onto the corner's files, counted by cell type |

`-j N` sets the number of ngspice processes (default: the cores), and `--build DIR` the folder of run folders and the cache (default `build/`).

## Method

A deck template in `decks/` is a plain ngspice deck. A sweep deck runs several table points in one process, each point an `alter` of the sources and loads, a transient, its `meas` lines and `echo` lines, and `destroy all`. Every deck loads the sections that sign-off loads for the corner (`cornerMOSlv.lib` and `cornerMOShv.lib` at the corner's MOS section, the typical resistor, capacitor and HBT sections, `cornerDIO.lib` at the corner's process) and uses `method=gear reltol=1e-4 trtol=0.15`. The tighter `trtol` was measured as needed. sg13g2_dfrbp_1's Q rise slew behind a CLK ramp of 1.263 ns into 1 fF at ss_125C_1v08 is 41.35 ps at the default `trtol` of 7, 30.27 ps at 0.15 and 30.20 ps with a 5 ps time step (`tests/time_step.rs`).

A constraint search runs inside one `.control` block (`decks/search_point.sp`), four grid points or eight refinement centres to a deck, and the decks of a table run side by side. Each trial returns whether it meets the definition and a margin: the logarithm of the output's push-out over the 5 % bound, or of a gated output's peak over the 10 % runt level. The bracket of a grid point that refinement adds starts around its estimate on the table before, four centre bounds wide (4 ps to 16 ps). Any other bracket starts 256 ps wide around the limit of the point before it in its deck, or the table's guess for the first. It is proved by a passing and a failing trial, shifting and doubling up to ten times. Secant steps on the margin close it, the margin of an end that survives twice is halved (Illinois), and the search halves wherever a trial has lost the value or the output has switched fully. An estimate within 0.5 ps of an end is tried 0.25 ps from that end, so the written limit is the passing end of a bracket of 0.25 ps proved by both trials. A search that is not closed after 18 steps fails its point. The relaxed run, on which the push-out is judged, is run once for each related-pin slew of a table (for a pulse width, each pulse slew) and shared by its points. It takes the middle constrained slew of the index (0.6408 ns), because slow internal nodes carry the constrained edge's history into the relaxed delay; so placed, it agrees with a run at each point's own constrained slew within 0.093 ps on sg13g2_dfrbp_1 (`tests/search_cells.rs`).

| quantity | measurement |
|---|---|
| delay, slew | 50 % to 50 %, 20 % to 80 %, straight input ramp whose 20 % to 80 % time is the index slew, both outputs of a flip-flop loaded alike |
| side states | a pre-run at one point finds the states that switch the output, and each table point keeps the largest delay and the largest slew over them |
| setup, hold, recovery | limit where the clock-to-output delay is 5 % over its relaxed value or the value is lost |
| removal, clock-gate enable | the output must stay below 10 % of the supply where it must stay off, and reach 90 % where it must pass |
| minimum pulse width | the same 5 % push-out, and a full-swing GCLK pulse for the clock gate |
| pin capacitance | input source charge over the swing, rise and fall apart, at the 0.0966 ns slew |
| internal power | supply energy per event less leakage and the load's CV² |
| leakage | power from all sources 200 µs after the state is set, per state, which must lie within 0.5 % of the power at 100 µs (a floating node of sg13g2_lgcp_1 moved its state's leakage by 5.5 % between 2 µs and 10 µs) |

Delay, slew and power tables start on the kit's seven slews (0.0186 ns to 2.5074 ns) and loads (0.001 pF to 0.3 pF), constraint tables on four slews an axis (0.0186, 0.174, 0.6408 and 2.5074 ns). Refinement looks at the centre of every grid cell against the bilinear estimate, with a bound of 2.5 % or 1 ps. A delay, slew or power centre is simulated. A constraint centre is tried twice, at the estimate plus the bound, where the cell must meet the definition, and at the estimate minus the bound, where it must not, and only a centre that fails this is searched in full. The bound of the two trials is taken as 2.5/102.5 of the estimate, so that an accepted centre lies within 2.5 % of the value it would have had. Where a centre misses, the axis that explains the miss gains the midpoint: each axis is ranked by its divided second difference times the cell width squared over 8, and the other axis is split too only where a quarter of the first part and the whole second part would still miss. Refinement stops after four rounds, and an axis stops growing at 25 points while the other goes on. Every centre still over the centre bound is listed in the characterisation report with its error. A centre past the 5 % or 2 ps of the unseen-point gate leaves the cell out of the written library, and one between the two bounds is reported and kept.

The characterisation report gives, for each cell, the ngspice CPU and the transients by arc kind (counted in the logs of the decks that ran), the table points, grid searches and centres tried and accepted.

The pool runs one ngspice process per worker, each in its own run folder with the kit's `.spiceinit`, and keeps a result under the SHA-256 of the deck text, every file it loads (followed through nested includes), the `.spiceinit`, the OSDI binaries, `PDK_ROOT` and the ngspice version. Only a run that exited cleanly, printed no warning or unknown line and gave every expected value is kept.
