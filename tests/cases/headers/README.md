# Liberty header cases

Every check reads each Liberty file through `checks::read_liberty`, which holds the file's header to the corner it checks at before anything is simulated. The library group must give `nom_process` 1 and the corner's temperature and supply as `nom_temperature` and `nom_voltage`, and `default_operating_conditions` must name one `operating_conditions` group, called after the corner, whose `process`, `temperature` and `voltage` are 1 and the same two values. Each attribute must stand once and read as a number, and a value may differ from the corner's by at most `checks::HEADER_TOLERANCE` (1e-6 V or 1e-6 C). A file whose header cannot be read fails the check.

`header.lib` holds the first 29 lines of `lib/ss_125C_1v08/sg13g2_lgcp_1.lib`, up to and including `default_operating_conditions`, and a closing brace. It has no cell and passes the header test at ss_125C_1v08. Each other file was made from it by one change to one line:

| file | change |
|---|---|
| `nom_temperature_25.lib` | `nom_temperature` 25 |
| `nom_voltage_1v2.lib` | `nom_voltage` 1.2 |
| `operating_temperature_25.lib` | `temperature` 25 in the operating conditions |
| `operating_voltage_1v2.lib` | `voltage` 1.2 in the operating conditions |
| `operating_process_2.lib` | `process` 2 in the operating conditions |
| `nom_process_missing.lib` | the `nom_process` line removed |
| `nom_voltage_missing.lib` | the `nom_voltage` line removed |
| `operating_temperature_missing.lib` | the `temperature` line of the operating conditions removed |
| `default_missing.lib` | the `default_operating_conditions` line removed |
| `default_other.lib` | `default_operating_conditions` names ss_m40C_1v08 |
| `operating_group_other.lib` | the operating conditions group is named ss_m40C_1v08 |
| `nom_temperature_twice.lib` | a second `nom_temperature` of 25 after the first |
| `nom_temperature_garbled.lib` | `nom_temperature` 125C |
| `operating_voltage_garbled.lib` | `voltage` 1,08 in the operating conditions |
| `unclosed.lib` | the semicolon after the operating conditions `voltage` removed |
| `nom_voltage_above.lib`, `nom_voltage_below.lib` | `nom_voltage` 1.0800011 and 1.0799989 |
| `nom_temperature_above.lib`, `nom_temperature_below.lib` | `nom_temperature` 125.0000011 and 124.9999989 |
| `operating_voltage_above.lib`, `operating_voltage_below.lib` | `voltage` 1.0800011 and 1.0799989 in the operating conditions |
| `operating_temperature_above.lib`, `operating_temperature_below.lib` | `temperature` 125.0000011 and 124.9999989 in the operating conditions |

`tests/headers.rs` places each changed file as sg13g2_dlhq_1, the last cell of `cells/all.list`, beside the committed files of the other five cells and runs every check on the folder. Each check must fail, give the reason, start no ngspice and make no build folder. The values 0.9e-6 inside the tolerance on either side pass, and every committed file passes at its own corner and fails at the other two.
