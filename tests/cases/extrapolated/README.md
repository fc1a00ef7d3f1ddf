# Extrapolated corner cases

Every output of ss_150C_1v08 must state that the models are extrapolated above 125 C, with the sentence of `corner::caveat_at`. A Liberty file states it in the `comment` attribute of its library group, where it stands as a whole part between `; ` separators, and a report in a line of its own that starts with `# `. `checks::caveat::corner_outputs` reads a project folder this way, and the cases here are read by it.

`written/ss_150C_1v08/sg13g2_lgcp_1.lib` is the Liberty file of sg13g2_lgcp_1 at ss_150C_1v08, and `tests/extrapolated_run.rs` takes its index points from this folder. It was left by an earlier run whose command line was not kept. The command that heads `written/characterise.txt`, its report, wrote the same file byte for byte from an empty cache:

    nejit -j 2 --build build/extrap_full characterise --corner corners/ss_150C_1v08.toml --cells tests/cases/capacitance/lgcp.list --out build/extrap_full/lib --report build/extrap_full/characterise.txt

`run/` holds the files written by this command, unchanged:

    nejit -j 2 --build build/extrap_case run --corners build/extrap_case/corners --cells build/extrap_case/one.list --pending build/extrap_case/pending --out build/extrap_case/lib --reports build/extrap_case/reports --index-from tests/cases/extrapolated/written --subset middle

Before it ran, `build/extrap_case/corners` was given a copy of `corners/ss_150C_1v08.toml` alone, `one.list` the line `sg13g2_lgcp_1`, and `pending` a copy of `signoff/pending`. It is the run of `tests/extrapolated_run.rs` with these folders in place of the test's own. Its middle points of the constraint tables lie up to 0.1 ps from those of the index file, because they were searched again.

Each of the other files was made from one file of `run/` by a single change:

| file | made from | change |
|---|---|---|
| `no_statement.lib` | `run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib` | the statement removed from the end of the library comment |
| `cell_comment.lib` | `run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib` | the statement removed from the library comment and placed as the comment of the cell group |
| `no_library.lib` | `run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib` | the `library (...) {` line and its closing brace removed |
| `unterminated_comment.lib` | `run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib` | the closing quote of the library comment removed |
| `truncated.lib` | `run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib` | cut after the last whole line of its first half, inside a table |
| `run_no_statement.txt` | `run/reports/run.txt` | the `#` line of the statement removed |

Only the files of `written/` and `run/` pass the reader.
