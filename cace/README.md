# wurx_detector datasheet

wurx_detector.yaml is the CACE datasheet of the detector cell. It runs the detector's operating-point testbench on the schematic at the five corners of signoff/wurx.limits.toml with a 1.2 V supply, and judges the detector current, the load current, the gate bias and the drain voltage. It holds electrical parameters only, because DRC, LVS and area belong to sign-off.

## Use

CACE 2.13.0 is installed into a venv of its own under build/, so it never mixes with the Python that the layout step uses.

| Command | What it does |
|---|---|
| `make cace-install` | installs CACE into build/venv, or prints the end of the pip log and fails |
| `make datasheet` | builds the netlists and runs `bin/burlix datasheet` |
| `bin/burlix datasheet FILE` | runs CACE on another datasheet of the design |

The run writes its testbench to build/cace/templates and its results to build/cace/runs, with CACE's own log in build/cace/runs/cace.log. It ends with one line for each judged result and a last line that the cell passes its datasheet.

| Exit status | Meaning |
|---|---|
| 0 | every parameter is within its limits at every corner |
| 1 | CACE failed, a parameter is outside its limits, or a result is missing or unreadable |
| 3 | CACE is not installed, so the datasheet's bench ran on the plain path at every corner and nothing was judged |

## Parameters

The checked results are ratios and offsets, not currents and voltages, so the limits stay valid when the detector study re-sizes the cell. The runner takes the finger ratio and the load ratio from design/wurx/detector.tcl. The currents and voltages themselves are reported with their typical value.

| Parameter | Result | Limits | Reason |
|---|---|---|---|
| detector_current | idet_error, the detector current over the replica current times the finger ratio, less one | -3 % to 3 % | The detector copies its bias from the replica. Its drain sits about 0.13 V above the replica's, so it runs up to 2 % high. |
| load_current | iload_error, the MLOAD current over the MLD current times the load ratio, less one | -3 % to 3 % | The load carries the detector's DC current, so that no DC current flows in RT at balance. |
| gate_bias | vgate_offset, the gate voltage less the replica's | -2 mV to 2 mV | The feed carries no DC current. An offset moves the detector current by gm/ID times the offset, which is about 1.4 % at 2 mV with gm/ID near 7 /V at tt. |
| drain_voltage | vd_offset, the drain voltage less vref | typical 0 mV | The drain sits within about 1 mV of vref (from -0.1 to +1.0 mV in doc/tables/wurx_detector_op.rst), and the canceller trims it away, so no bound is set. |

## Testbench

CACE's form of the testbench is derived at run time into build/cace/templates instead of being committed, because the generated testbench in bench/ must stay the one source for the plain path, sign-off and CACE. The derived file is the generated testbench line for line plus one code block, which holds the corner section, the supply, the bench's parameters, the DUT netlist and the bench's control script with the CACE results file written last.

The corner condition enumerates the corner names of signoff/wurx.limits.toml, and the runner writes each corner's model sections and temperature from that file. The datasheet must therefore list exactly those corners, and its pins must be the ports of the cell.

CACE exits with status 0 when it can't read a datasheet, and a NaN or a zero passes its limits. The runner therefore reads every results file back and judges it against the datasheet's limits as well. Note that the runner reads a subset of YAML (block mappings, lists of scalars and plain or quoted scalars) and stops at anything else.
