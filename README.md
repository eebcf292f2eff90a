# Burlix

Burlix is a gm/ID sizing tool written in Tcl for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). It sizes a block from the design choices you give it, writes the block's xschem schematics, symbols and testbenches, draws its layout with Magic, and runs its benches in ngspice.

Its first design is `wurx`, the baseband of a microwatt wake-up receiver. A square-law NMOS detector biased at the peak of d2Id/dVg2 rectifies the carrier, a gain chain with a current-mode offset canceller amplifies the envelope, and a comparator with hysteresis turns it into bits. So far the detector cell, `wurx_detector`, and the bias cell, `wurx_bias`, are built, and sign-off judges each at the cell level (doc/wurx_detector.rst, doc/wurx_bias.rst), with the detector's size from the detector study (doc/detector_study.rst). The chain budget (doc/budget.rst) sizes the gain chain's gain, bandwidth and loop from the detector's measured figures, and the bias cell from the budget. The receiver as a whole is not signed off.

## Use

You need the tools in the table below on your PATH and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. The kit comes from the `kit` line of signoff/wurx.limits.toml, and Burlix refuses a kit that is not installed.

| Command | What it does |
|---|---|
| `make` | builds the detector's views and runs its operating-point bench at tt |
| `make views` | builds every schematic, symbol, testbench, netlist and layout under build/, and the detector's bias law |
| `make tables` | sweeps both devices at every corner into build/tables, one ngspice process per core |
| `make study` | runs the detector study and the cell study at tt into build/study |
| `make save-study` | copies the studies' choice, tables and plot over the committed ones |
| `make size` | sizes the chain from the detector's measured figures and then the bias cell, writes design/wurx/chain_size.tcl, design/wurx/bias/choice.tcl and the tables build/doc/budget.rst and build/doc/bias_size.rst |
| `make cace-install` | installs CACE into a venv of /usr/bin/python3 under build/ and checks that `cace --version` runs |
| `make datasheet` | runs the detector's and the bias cell's CACE datasheets at every corner (see cace/README.md) |
| `make report` | writes the document tables of the plain path into build/doc |
| `make save-docs` | copies those tables, and the sign-off tables and figures of the last sign-off run, into doc/tables and design/wurx, then sizes the chain again |
| `make plots` | draws the tt table plots into doc/plots (needs gnuplot) |
| `make test` | builds the views and tables, installs CACE and runs the own tests |
| `make check` | builds everything from source, runs the own tests and `signoff run signoff/wurx.toml`, then prints signoff/pending |
| `make save-views` | copies the rebuilt schematics, symbols and testbenches over the committed ones |

The test command is `make check`. CI runs it through `.ci/run`, which installs the packages the build uses first, installs CACE and runs both datasheets. The own tests end with a line of the form `N passed, N failed`, `tclsh tests/all.tcl NAME ...` runs only the named suites, and `tclsh tests/all.tcl --match PATTERN NAME ...` only the tests of those suites whose names match the pattern.

The time below is from a clean clone held to two cores of one machine with `taskset`, starting from an empty build/, so it includes the CACE install and the device tables. doc/ci_budget.rst gives the time of every step and the cost that each bench of the chain must meet.

| Command | Two cores |
|---|---|
| `bash .ci/run` (which calls `make check`) | 2,310 s |
| `make check` | 2,210 s |
| of which sign-off (`signoff run signoff/wurx.toml`) | 1,692 s |
| of which the own tests | 237 s |

`bin/burlix` is the command-line entry, and `bin/burlix` alone lists every command with its arguments. A command refuses an unknown option or an extra argument. `bin/burlix bench wurx_detector_op ss_cold` runs a bench at another corner on the plain path, and prints its figures. `bin/burlix detbias ff_hot`, `bin/burlix carrier ff_hot`, `bin/burlix nqs`, `bin/burlix detnoise` and `bin/burlix imbalance` run the detector's bias proof, carrier bench, model comparison, noise bench and 40-seed mismatch bench on the schematic, or on another netlist with `--netlist FILE`, at tt where no corner is given. `bin/burlix biascur`, `bin/burlix biasstart` and `bin/burlix biasmismatch` do the same for the bias cell's currents, start-up and mismatch benches. `bin/burlix lookup-gmid sg13_lv_nmos tt id_w 0.8 0.4 12` reads the current density of a 0.8 um NMOS at gm/ID = 12 from the tables (see doc/device_tables.rst). Every number you give must be a plain decimal number.

## Design flow

burlix/ is the tool, which serves any design: the kit, the ngspice runner, the parallel runner, the device tables and their lookups, the d2Id/dVg2 peak finder, shared measurements, the xschem writer and the CACE runner. design/wurx/ is the receiver. design/wurx/wurx.tcl ties its cells to the specification, design/wurx/budget.tcl holds the sensitivity budget and design/wurx/size.tcl the chain sizing. Each cell has a folder of its own, so far design/wurx/detector/ and design/wurx/bias/, with the files in the table below. `make views` derives the detector's bias at every corner into build/design/detector_bias.tcl.

| File of a cell's folder | Contents |
|---|---|
| sizes.tcl | the fixed sizes and their kinds, merged with choice.tcl |
| choice.tcl | the sizes that a study or the sizing chose, generated and committed |
| cell.tcl | the cell builder and its operating-point testbench |
| benches.tcl | the bench settings, the benches and their commands, and the sign-off report |
| study.tcl | the study that chooses the cell's sizes |
| measured.tcl | the detector's sign-off figures that the sizing reads, generated and committed |

The detector studies write design/wurx/detector/choice.tcl. The chain sizing reads the detector's sign-off figures from design/wurx/detector/measured.tcl, writes design/wurx/chain_size.tcl, and then sizes the bias cell into design/wurx/bias/choice.tcl.

`make study` and `make size` run their independent points one process per core, and the detbias search runs its five gate biases at once. `BURLIX_CORES=N` sets the number of processes where `nproc` would not suit.

Burlix checks every size of the design before it writes anything, and refuses a missing, zero, negative or non-numeric size by its name. An error in a design file names the file and, where Tcl gives it, the line.

`bin/burlix views` writes the schematics and symbols to build/xschem and the testbenches to build/bench. The committed copies in xschem/ and bench/ must equal the rebuilt ones, which sign-off checks, so after a change of design you run `make save-views` and commit the result. A bench refuses a netlist or bias file older than any file in design/wurx, so you run `make views` after every change of design.

xschem netlists every schematic in batch through its Tcl interface. A bench runs on the plain path: Burlix writes a deck from the kit's corner sections, the testbench netlist and the bench's control script in bench/, and runs it in a folder of its own under build/runs with the kit's .spiceinit beside it.

Sign-off runs the detector's own benches through `bin/burlix detbias`, `bin/burlix carrier`, `bin/burlix nqs`, `bin/burlix detnoise` and `bin/burlix imbalance`, and the bias cell's through `bin/burlix biascur`, `bin/burlix biasstart` and `bin/burlix biasmismatch`, which read the corner, the model header and the extracted netlist from sign-off's variables. Under sign-off the imbalance and bias mismatch benches run one mismatch sample at a time.

The leaf-cell layouts are drawn by the Magic Tcl scripts in layout/ with the kit's device generators. Magic leaves the EXTBlock layer (111/0) out of its GDS, so layout/extblock.py adds it over every rppd body of the cells that hold resistors before sign-off reads the file.

The document tables of figures in doc/tables are generated. `bin/burlix report` writes the bias law and the operating point from plain-path runs, and sign-off holds them equal to a fresh run. `bin/burlix report-signoff` writes the detector's and the bias cell's sign-off figures from the bench logs of the last `signoff run`, and the measured file for the chain sizing, which `make save-docs` copies to design/wurx/detector/measured.tcl.

Every cell bench prints its cell's digest in its log, a fingerprint of what its figures depend on: the schematic netlists that it reads, the detector's bias law, the cell's layout scripts and the bench settings. `bin/burlix report-signoff` refuses a run that lacks a corner, a temperature or one of the 40 mismatch samples of a bench, and names the missing ones. It also refuses logs of one bench that give two digests, or a digest other than the cell's files give now, so a run made before a change of the cell is never reported. design/wurx/detector/measured.tcl carries the digest of its logs, and the sizing reads the file as data and refuses it once the digest has changed, so after a change of the detector you run sign-off and `make save-docs` again.

## Sign-off

The project needs the installed `signoff` command, which judges the views that Burlix builds. `signoff run signoff/wurx.toml` runs DRC, LVS and extraction on every listed cell, checks the committed views against the rebuilt ones and compares the lock, then judges the specification rows on the extracted netlists. Only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, so the design is not signed off yet.

signoff/wurx.limits.toml is a copy of the locked specification and is never edited. signoff/pending lists every row of the specification and every part of the plan that is not met or not built yet, one row each with its reason. Every cell is extracted with wire resistance and capacitance (parasitics = "rc").

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, as a batch process with one thread |
| xschem 3.4 | schematics, symbols and netlists |
| Magic | leaf-cell layout with the kit's device generators |
| KLayout (Python module) | the GDS post-step |
| signoff | DRC, LVS, extraction and the specification over corners |
| CACE 2.13 | block datasheets, in a venv under build/ |
| tclsh 8.6 with tcltest | Burlix and its tests |
| gnuplot | the table plots |

ngspice's own Tcl module is packaged only for ngspice 44.2, one release behind the ngspice 45 that sign-off uses. Burlix therefore runs ngspice 45 as a separate batch process, which is the nearest served form of that interface, and reads its figures from `name = value` lines.
