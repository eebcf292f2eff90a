# Small datasheet for the runner tests

name: wurx_detector
description: Detector current alone
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../..
  schematic: build/xschem
  netlist: build/tests/cace/netlist
  templates: build/tests/cace/templates
  runs: build/tests/cace/runs

pins:
  vdd:
    direction: inout
  vss:
    direction: inout
  rf:
    direction: input
  vref:
    direction: input
  irep:
    direction: input
  iload:
    direction: input
  vd:
    direction: output
  acq:
    direction: input

default_conditions:
  corner:
    enumerate: [tt, ss_cold, ff_hot, sf, fs]
  vdd:
    unit: V
    typical: 1.2

parameters:
  detector_current:
    display: Detector current
    spec:
      idet:
        unit: uA
        typical:
          value: any
      idet_error:
        unit: '%'
        minimum:
          value: -3
        maximum:
          value: 3
    tool:
      ngspice:
        template: wurx_detector_op.sch
        variables: [idet, idet_error, null, vd]
