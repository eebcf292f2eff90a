# wurx_detector datasheet

name: wurx_detector
description: Square-law carrier detector of the wurx wake-up receiver, biased by a diode-connected replica and loaded by a PMOS mirror
PDK: ihp-sg13g2
cace_format: 5.2

# The schematic, the DUT netlist and the CACE testbench are built under build/
paths:
  root: ..
  schematic: build/xschem
  netlist: build/cace/netlist
  templates: build/cace/templates
  runs: build/cace/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground and substrate
    type: ground
    direction: inout
  rf:
    description: Detector gate, fed by the carrier through the coupling network
    type: signal
    direction: input
  vref:
    description: Reference voltage of the transimpedance resistor
    type: signal
    direction: input
  irep:
    description: Replica current, sourced into the cell
    type: signal
    direction: input
  iload:
    description: Load reference, sunk from the PMOS diode
    type: signal
    direction: input
  vd:
    description: Detector drain, which carries the rectified step
    type: signal
    direction: output
  acq:
    description: Acquisition from the start-up timer, high while the feed is bypassed
    type: signal
    direction: input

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
  detector_current:
    display: Detector current
    description: Drain current of MDET, which must follow the replica current times the finger ratio
    spec:
      idet:
        display: Detector current
        unit: uA
        typical:
          value: any
      idet_error:
        display: Detector current against the replica
        unit: '%'
        minimum:
          value: -3
        maximum:
          value: 3
    tool:
      ngspice:
        template: wurx_detector_op.sch
        format: ascii
        suffix: .data
        variables: [idet, idet_error, iload, iload_error, vgate, vgate_offset, vd, vd_offset]

  load_current:
    display: Load current
    description: Drain current of MLOAD, which must follow the current of its diode MLD times the load ratio
    spec:
      iload:
        display: Load current
        unit: uA
        typical:
          value: any
      iload_error:
        display: Load current against its diode
        unit: '%'
        minimum:
          value: -3
        maximum:
          value: 3
    tool:
      ngspice:
        template: wurx_detector_op.sch
        format: ascii
        suffix: .data
        variables: [idet, idet_error, iload, iload_error, vgate, vgate_offset, vd, vd_offset]

  gate_bias:
    display: Gate bias
    description: Voltage at the detector gate, which the feed resistor takes from the replica
    spec:
      vgate:
        display: Gate voltage
        unit: V
        typical:
          value: any
      vgate_offset:
        display: Gate against the replica
        unit: mV
        minimum:
          value: -2
        maximum:
          value: 2
    tool:
      ngspice:
        template: wurx_detector_op.sch
        format: ascii
        suffix: .data
        variables: [idet, idet_error, iload, iload_error, vgate, vgate_offset, vd, vd_offset]

  drain_voltage:
    display: Drain voltage
    description: Voltage at vd, which sits at vref when the load carries the detector current
    spec:
      vd:
        display: Drain voltage
        unit: V
        typical:
          value: any
      vd_offset:
        display: Drain against vref
        unit: mV
        typical:
          value: 0
    tool:
      ngspice:
        template: wurx_detector_op.sch
        format: ascii
        suffix: .data
        variables: [idet, idet_error, iload, iload_error, vgate, vgate_offset, vd, vd_offset]
