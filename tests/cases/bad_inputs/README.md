# Bad inputs

Each file here is an input that Nejit must refuse, or read, with an error
that names the path and the cause. The tests in tests/bad_inputs.rs load
every file through the product's own readers (`Corner::load`,
`read_cell_list`, `liberty::read_file`) or run the `nejit` binary on it.
A folder in place of a file, a file in place of the output folder and a
working folder outside the project root are made by the tests in a
temporary folder, so they have no file here.

The cell list none.list names no cell. It is given to runs whose bad input
the new code refuses first, so that a run on the code before the change
stops at the cell list instead of starting ngspice.

The Liberty file missing_semicolon.lib is a copy of the written
sg13g2_dlhq_1 library of corner ss_125C_1v08 in which the semicolon that
ends line 291 (`timing_sense : positive_unate;`) is removed. The files
not_utf8.lib, not_utf8/cells.list and not_utf8/ss_125C_1v08.toml carry a
Latin-1 byte (0xE9) in a comment or string.

## Cases

Every case was run against the code before the change (commit 88f855c,
with the test file and these cases copied in) and after it. The errors are
shortened, PATH stands for the path of the input and OUT for `--out`. A
case marked taken was accepted by the old code.

| Input | Before the change | After the change |
|-------|-------------------|------------------|
| escaped/ss_125C_1v08.toml, `name = "../../escaped"` | taken as corner ../../escaped, whose folder is `OUT/../../escaped` | `corner name "../../escaped" holds other characters than letters, digits and _` |
| wrong_temperature/ss_m40C_1v08.toml, `temperature = 125` | taken | `corner name ss_m40C_1v08 says -40 C, and the file sets temperature = 125 C` |
| wrong_supply/ss_125C_1v08.toml, `supply_fraction = 1.0` | taken | `corner name ss_125C_1v08 says 1.08 V, and the file sets supply_fraction = 1, so 1.2 V from the nominal 1.2 V (named 1v20)` |
| wrong_process/ss_125C_1v08.toml, `mos = "mos_ff"` | taken | `corner name ss_125C_1v08 says process ss, and the file sets mos = mos_ff` |
| no_parts/hot.toml, `name = "hot"` | taken | `corner name hot does not state its temperature and supply (as in ss_125C_1v08)` |
| two_names, two files with `name = "ss_125C_1v08"`, in `nejit run` | both taken, and the run went on to its next input (the missing pending list of the test) | `PATH: corner name ss_125C_1v08 is not the file's own name ss_125C_1v08_copy`, before any folder is made |
| no_diode/sf_125C_1v08.toml, `mos = "mos_sf"` | taken as corner sf_125C_1v08 (the ngspice failure that follows was not run) | `model section dio_sf (from mos = mos_sf) is not in the kit's .../cornerDIO.lib (its sections: dio_tt, dio_tt_stat, dio_ss, dio_ff)`, and no output folder |
| `-j` one past the bound (25 on six cores) | taken, and the run went on to the cell list | `-j 25 is past the bound of 24 workers (4 for each of the 6 cores this process may use): every worker runs its own ngspice process, and more workers than that only queue for the same cores` |
| `-j 20000`, `-j 99999999999` | not run on the old code, because its threads would take most of the machine's process IDs | the same error as above, with no thread started |
| `-j 0` | `a pool needs at least one worker` | `-j 0 leaves no worker to run ngspice` |
| a pool of 500 workers given no job | 499 threads started | no worker thread (the test allows fewer than 50) |
| a corner file that is a folder | `corner file PATH is missing: Is a directory (os error 21)` | `corner file PATH is a folder, not a file` |
| not_utf8/ss_125C_1v08.toml | `corner file PATH is missing: stream did not contain valid UTF-8` | `corner file PATH is not UTF-8 text (line 1 holds a byte that is not)` |
| bom/ss_125C_1v08.toml, with a byte-order mark | taken | taken (this case passes on both) |
| a cell list that is a folder | `cell list PATH is missing: Is a directory (os error 21)` | `cell list PATH is a folder, not a file` |
| not_utf8/cells.list | `cell list PATH is missing: stream did not contain valid UTF-8` | `cell list PATH is not UTF-8 text (line 1 holds a byte that is not)` |
| bom/cells.list, with a byte-order mark | `PATH:1: sg13g2_dfrbp_1 is not a cell Nejit characterises` (the mark is invisible in the name) | read as sg13g2_dfrbp_1 |
| a Liberty file that is a folder | `PATH is missing: Is a directory (os error 21)` | `Liberty file PATH is a folder, not a file` |
| not_utf8.lib | `PATH is missing: stream did not contain valid UTF-8` | `Liberty file PATH is not UTF-8 text (line 2 holds a byte that is not)` |
| missing_semicolon.lib | `reading PATH: unexpected '('` | `reading PATH: line 291: attribute timing_sense does not end with ; (found '(' at line 292)` |
| `--out` on an existing file | `Not a directory (os error 20)` | `output folder PATH is a file, not a folder` |
| `nejit characterise` started in a folder without cells/ and corners/ | `cell folder ./cells` | `DIR holds no cells/ or corners/ folder: run nejit from the project root, the folder that holds cells/ and corners/` |

The project's three corner files load after the change, and the test
the_project_corners_load holds them to it.
