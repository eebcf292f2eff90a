# wurx datasheets

Each cell of the receiver has a CACE datasheet that runs its operating-point testbench on the schematic at the five corners of signoff/wurx.limits.toml with a 1.2 V supply.

| Datasheet | Cell | Testbench | What is judged |
|---|---|---|---|
| wurx_detector.yaml | wurx_detector | wurx_detector_op | detector current, load current, gate bias and drain voltage |
| wurx_bias.yaml | wurx_bias | wurx_bias_op | output currents against their targets, the cell's own supply current and the acquisition output |

The datasheets hold electrical parameters only, because DRC, LVS and area belong to sign-off.

## Use

CACE 2.13.0 is installed into a venv of its own under build/, so it never mixes with the Python that the layout step uses. The venv is made from /usr/bin/python3 (set `CACE_PYTHON` for another), which needs Debian's python3-venv and python3-tk, because CACE imports matplotlib's Tk backend. The install runs `cace --version` and fails when that fails, so a missing tkinter shows at once rather than in every later run.

| Command | What it does |
|---|---|
| `make cace-install` | installs CACE into build/venv and runs `cace --version`, or prints the end of the failing log and fails |
| `make datasheet` | builds the netlists and runs `bin/burlix datasheet` on both datasheets |
| `bin/burlix datasheet FILE` | runs CACE on one datasheet (wurx_detector.yaml when no file is given) |

The run writes its testbench to build/cace/templates and its results to build/cace/runs (build/cace/bias_runs for the bias cell), with CACE's own log in cace.log in that folder. A run deletes its results folder first, so the two datasheets must keep separate ones. It ends with one line for each judged result and a last line that the cell passes its datasheet.

| Exit status | Meaning |
|---|---|
| 0 | every parameter is within its limits at every corner |
| 1 | CACE failed, a parameter is outside its limits, or a result is missing or unreadable |
| 3 | CACE is not installed, so the datasheet's bench ran on the plain path at every corner and nothing was judged |

`make datasheet` runs the bias datasheet even when the detector's fails. It fails when either datasheet exits with 1, and otherwise when either exits with 3.

## Detector parameters

The checked results are ratios and offsets, not currents and voltages, so the limits stay valid when the detector study re-sizes the cell. The runner takes the finger ratio and the load ratio from the detector's sizes in design/wurx/detector/. The currents and voltages themselves are reported with their typical value.

| Parameter | Result | Limits | Reason |
|---|---|---|---|
| detector_current | idet_error, the detector current over the replica current times the finger ratio, less one | -3 % to 3 % | The detector copies its bias from the replica. Its drain sits about 0.13 V above the replica's, so it runs up to 2 % high. |
| load_current | iload_error, the MLOAD current over the MLD current times the load ratio, less one | -3 % to 3 % | The load carries the detector's DC current, so that no DC current flows in RT at balance. |
| gate_bias | vgate_offset, the gate voltage less the replica's | -2 mV to 2 mV | The feed carries no DC current. An offset moves the detector current by gm/ID times the offset, which is about 1.4 % at 2 mV with gm/ID near 7 /V at tt. |
| drain_voltage | vd_offset, the drain voltage less vref | typical 0 mV | The drain sits within about 1 mV of vref (from -0.1 to +1.0 mV in doc/tables/wurx_detector_op.rst), and the canceller trims it away, so no bound is set. |

## Bias parameters

The testbench holds every output port at a typical node voltage (the replica's port at its gate voltage at tt), so that each output is read alone. Every output is mirrored from one reference, so the outputs follow it over process and temperature, and each error is taken against its target current in design/wurx/bias/choice.tcl. That file is written by `make size`, so the limits stay valid when the cell is re-sized.

| Parameter | Result | Limits |
|---|---|---|
| detector_feed | irep | typical |
| detector_feed | iload | typical |
| detector_feed | ith_error, ith over its target, less one | -20 % to 20 % |
| detector_feed | acq | at most 0.1 V |
| block_biases | iamp1_error, iamp1 over its target, less one | -20 % to 20 % |
| block_biases | iamp2_error, iamp2 over its target, less one | -20 % to 20 % |
| block_biases | icomp_error, icomp over its target, less one | -20 % to 20 % |
| block_biases | icanc_error, icanc over its target, less one | -20 % to 20 % |
| block_biases | supply, the vdd current less irep plus ith | at most 0.6 uA |

CACE runs the testbench once for each parameter at each corner, so the results share two parameters, which makes 10 runs where one parameter per output made 45.

The error limits hold the reference's own spread over the corners, which is -12 % to +7 % for the gain stages' outputs (datasheet run of `make datasheet`), and the systematic error of the smallest outputs, whose single finger is wider than the diode's fingers (about 4 % more for the canceller's 50 nA at the corner of least current). Each error parameter also reports its current with its typical value. The supply limit is the bias cell's share of the chain budget in design/wurx/size.tcl. irep is left out of it because the detector's share holds the replica current, and ith is counted in it. The start-up timer has expired at the operating point, so acq must be low.

## Testbench

CACE's form of the testbench is derived at run time into build/cace/templates instead of being committed, because the generated testbench in bench/ must stay the one source for the plain path, sign-off and CACE. The derived file is the generated testbench line for line plus one code block, which holds the corner section, the supply, the bench's parameters, the DUT netlist and the bench's control script with the CACE results file written last.

The corner condition enumerates the corner names of signoff/wurx.limits.toml, and the runner writes each corner's model sections and temperature from that file. The datasheet must therefore list exactly those corners, and its pins must be the ports of the cell.

CACE exits with status 0 when it can't read a datasheet, and a NaN or a zero passes its limits. The runner therefore reads every results file back and judges it against the datasheet's limits as well. Note that the runner reads a subset of YAML (block mappings, lists of scalars and plain or quoted scalars) and stops at anything else.
