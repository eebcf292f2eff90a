# wurx_bias datasheet

name: wurx_bias
description: Bias cell of the wurx wake-up receiver, a self-cascode reference mirrored to every block's current, with the start-up timer
PDK: ihp-sg13g2
cace_format: 5.2

# The schematic, the DUT netlist and the CACE testbench are built under build/
# Keep the runs apart from the detector's, because a run deletes its runs folder first
paths:
  root: ..
  schematic: build/xschem
  netlist: build/cace/netlist
  templates: build/cace/templates
  runs: build/cace/bias_runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground and substrate
    type: ground
    direction: inout
  irep:
    description: Replica current, sourced into the detector's replica
    type: signal
    direction: output
  iload:
    description: Load reference, sunk from the detector's load diode
    type: signal
    direction: input
  ith:
    description: Threshold current, sunk through the comparator's threshold resistor
    type: signal
    direction: input
  iamp1:
    description: Tail current of the first gain stage, sunk
    type: signal
    direction: input
  iamp2:
    description: Tail current of the second gain stage, sunk
    type: signal
    direction: input
  icomp:
    description: Comparator bias, sunk
    type: signal
    direction: input
  icanc:
    description: Offset canceller bias, sunk
    type: signal
    direction: input
  acq:
    description: Acquisition, high while the start-up timer holds the receiver in acquisition
    type: signal
    direction: output

default_conditions:
  corner:
    display: Corner
    description: Corner of signoff/wurx.limits.toml, which sets the process, the temperature and the resistor and capacitor sections
    enumerate: [tt, ss_cold, ff_hot, sf, fs]
  vdd:
    display: Supply
    description: Supply voltage
    unit: V
    typical: 1.2

parameters:
  detector_feed:
    display: Detector feed
    description: Currents that set the detector's bias law and the comparator's threshold, with acq at the operating point, after the start-up timer has expired
    spec:
      irep:
        display: Replica current
        unit: uA
        typical:
          value: any
      iload:
        display: Load current
        unit: uA
        typical:
          value: any
      ith:
        display: Threshold current
        unit: uA
        typical:
          value: any
      ith_error:
        display: Threshold current against its target
        unit: '%'
        minimum:
          value: -20
        maximum:
          value: 20
      acq:
        display: Acquisition output
        unit: V
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: wurx_bias_op.sch
        format: ascii
        suffix: .data
        variables: [irep, iload, supply, acq, ith, ith_error, iamp1, iamp1_error, iamp2, iamp2_error, icomp, icomp_error, icanc, icanc_error]

  block_biases:
    display: Block biases
    description: Tail currents of the gain stages, the comparator and the canceller, and the current that the cell adds to the receiver's bias budget, which is its supply current less irep plus ith
    spec:
      iamp1:
        display: First stage current
        unit: uA
        typical:
          value: any
      iamp1_error:
        display: First stage current against its target
        unit: '%'
        minimum:
          value: -20
        maximum:
          value: 20
      iamp2:
        display: Second stage current
        unit: uA
        typical:
          value: any
      iamp2_error:
        display: Second stage current against its target
        unit: '%'
        minimum:
          value: -20
        maximum:
          value: 20
      icomp:
        display: Comparator current
        unit: uA
        typical:
          value: any
      icomp_error:
        display: Comparator current against its target
        unit: '%'
        minimum:
          value: -20
        maximum:
          value: 20
      icanc:
        display: Canceller current
        unit: uA
        typical:
          value: any
      icanc_error:
        display: Canceller current against its target
        unit: '%'
        minimum:
          value: -20
        maximum:
          value: 20
      supply:
        display: Own supply current
        unit: uA
        maximum:
          value: 0.6
    tool:
      ngspice:
        template: wurx_bias_op.sch
        format: ascii
        suffix: .data
        variables: [irep, iload, supply, acq, ith, ith_error, iamp1, iamp1_error, iamp2, iamp2_error, icomp, icomp_error, icanc, icanc_error]
