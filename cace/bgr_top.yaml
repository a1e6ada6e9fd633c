# CACE datasheet of bgr_top
# Written by gangmargin cace from signoff/bgr.limits.toml, design/corners.tcl and design/bgr.benches.tcl.
# Rows that no CACE testbench makes stand under rows_outside_cace, which CACE does not read.

name: bgr_top
description: "Bandgap reference with its eight-output bias distributor, the top cell of the bgr block"
PDK: ihp-sg13g2
cace_format: 5.2
authorship: {}

paths:
  root: ".."
  schematic: xschem
  netlist: "build/cace/all/netlist"
  runs: "build/cace/all/runs"
  templates: "cace/templates"
  scripts: "cace/scripts"

pins:
  VDD:
    display: VDD
    direction: inout
    type: power
    description: "net vdd in every testbench"
  VSS:
    display: VSS
    direction: inout
    type: ground
    description: "net 0 in every testbench"
  VREF:
    display: VREF
    direction: inout
    type: signal
    description: "net vref in every testbench"
  IOUT0:
    display: IOUT0
    direction: inout
    type: signal
    description: "net iout0 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT1:
    display: IOUT1
    direction: inout
    type: signal
    description: "net iout1 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT2:
    display: IOUT2
    direction: inout
    type: signal
    description: "net iout2 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT3:
    display: IOUT3
    direction: inout
    type: signal
    description: "net iout3 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT4:
    display: IOUT4
    direction: inout
    type: signal
    description: "net iout4 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT5:
    display: IOUT5
    direction: inout
    type: signal
    description: "net iout5 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT6:
    display: IOUT6
    direction: inout
    type: signal
    description: "net iout6 in every testbench, which sinks the current of its consumer on vdd12"
  IOUT7:
    display: IOUT7
    direction: inout
    type: signal
    description: "net iout7 in every testbench, which sinks the current of its consumer on vdd12"

default_conditions:
  corner:
    display: Corner
    description: "Signoff corners: tt (mos tt, hbt typ, res typ, cap typ, 3.3 V, 27 C), ss_cold (mos ss, hbt wcs, res wcs, cap wcs, 3.0 V, -40 C), ss_hot (mos ss, hbt wcs, res wcs, cap wcs, 3.0 V, 125 C), ff_cold (mos ff, hbt bcs, res bcs, cap bcs, 3.6 V, -40 C), ff_hot (mos ff, hbt bcs, res bcs, cap bcs, 3.6 V, 125 C), ss_hot_bcs (mos ss, hbt bcs, res bcs, cap bcs, 3.0 V, 125 C)"
    enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_hot_bcs]
  models:
    display: Models
    description: "nominal, or with the kit's mismatch sections"
    enumerate: [nominal]
  seed:
    display: Seed
    description: "ngspice seed of the mismatch draw"
    typical: 1
  vdd12:
    display: vdd12
    description: "Rail of the consumers on the sink pins, in V"
    typical: "1.2"

parameters:
  vref:
    display: "vref"
    description: "Output voltage at tt and 27 C. At tt only, because the specification gives VREF at the typical corner and 27 C only"
    spec:
      vref:
        display: "vref"
        unit: "V"
        stretch: false
        minimum: {value: 1.15, fail: true}
        maximum: {value: 1.25, fail: true}
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [vref, idd_ua]
    conditions:
      corner:
        enumerate: [tt]

  tc:
    display: "tc"
    description: "Temperature coefficient, box method over -40 to 125 C"
    spec:
      tc_ppm:
        display: "tc"
        unit: "ppm/C"
        stretch: false
        maximum: {value: 40, fail: true}
    tool:
      ngspice:
        template: tc.sch
        format: ascii
        suffix: .data
        variables: []
        script: figure.py
        script_variables: [tc_ppm]
    conditions: {}
    variables:
      tc_ppm:
        display: tc_ppm
        unit: "1/C"
    plot:
      tc_corners:
        type: xyplot
        xaxis: corner
        yaxis: tc_ppm

  psrr_10k:
    display: "psrr_10k"
    description: "Supply rejection at 10 kHz"
    spec:
      psrr_10k_db:
        display: "psrr_10k"
        unit: "dB"
        stretch: false
        maximum: {value: -60, fail: true}
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr_10k_db, psrr_1m_db]
    conditions: {}
    variables:
      psrr_10k_db:
        display: psrr_10k_db
        unit: "dB"
    plot:
      psrr_10k_corners:
        type: xyplot
        xaxis: corner
        yaxis: psrr_10k_db

  idd:
    display: "idd"
    description: "Total current from VDD, all eight outputs loaded"
    spec:
      idd_ua:
        display: "idd"
        unit: "uA"
        stretch: false
        maximum: {value: 80, fail: true}
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [vref, idd_ua]
    conditions: {}
    variables:
      idd_ua:
        display: idd_ua
        unit: "A"
    plot:
      idd_corners:
        type: xyplot
        xaxis: corner
        yaxis: idd_ua

  startup:
    display: "startup"
    description: "Start-up to within 1% of VREF after VDD ramps in tramp"
    spec:
      t_start_us:
        display: "startup"
        unit: "us"
        stretch: false
        maximum: {value: 50, fail: true}
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: []
        script: figure.py
        script_variables: [t_start_us]
    conditions:
      tramp:
        display: tramp
        enumerate: ["1u", "1m"]
    variables:
      t_start_us:
        display: t_start_us
        unit: "s"
    plot:
      startup_corners:
        type: xyplot
        xaxis: corner
        yaxis: t_start_us

  iout:
    display: "iout"
    description: "Each of the eight distributed currents, consumer rail vdd12"
    spec:
      iout_ua:
        display: "iout"
        unit: "uA"
        stretch: false
        minimum: {value: 8, fail: true}
        maximum: {value: 12, fail: true}
    tool:
      ngspice:
        template: dist.sch
        format: ascii
        suffix: .data
        variables: [iout_ua]
    conditions:
      vdd12:
        display: vdd12
        enumerate: ["1.08", "1.32"]
    variables:
      iout_ua:
        display: iout_ua
        unit: "A"
    plot:
      iout_values:
        type: histogram
        xaxis: iout_ua

  iout_mc:
    display: "iout_mc"
    description: "Each of the eight distributed currents in every one of 40 mismatch samples. 40 mismatch samples, seeds 1 to 40"
    spec:
      iout_ua:
        display: "iout_mc"
        unit: "uA"
        stretch: false
        minimum: {value: 8, fail: true}
        maximum: {value: 12, fail: true}
    tool:
      ngspice:
        template: dist.sch
        format: ascii
        suffix: .data
        variables: [iout_ua]
        collate: seed
    conditions:
      corner:
        enumerate: [tt]
      models:
        enumerate: [mismatch]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    variables:
      iout_ua:
        display: iout_ua
        unit: "A"
    plot:
      iout_mc_samples:
        type: histogram
        xaxis: iout_ua

  sigma_vref:
    display: "sigma_vref"
    description: "Untrimmed sigma of VREF over 40 fixed-seed mismatch samples. 40 mismatch samples, seeds 1 to 40. Stretch row, which gates nothing in signoff"
    spec:
      sigma_vref:
        display: "sigma_vref"
        unit: "V"
        stretch: true
        maximum: {value: 0.006, fail: true}
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [vref, idd_ua]
        collate: seed
        script: sigma_vref.py
        script_variables: [sigma_vref]
    conditions:
      corner:
        enumerate: [tt]
      models:
        enumerate: [mismatch]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    variables:
      vref:
        display: vref
        unit: "V"
    plot:
      sigma_vref_samples:
        type: histogram
        xaxis: vref

  psrr_1m:
    display: "psrr_1m"
    description: "Supply rejection at 1 MHz. Stretch row, which gates nothing in signoff"
    spec:
      psrr_1m_db:
        display: "psrr_1m"
        unit: "dB"
        stretch: true
        maximum: {value: -30, fail: true}
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr_10k_db, psrr_1m_db]
    conditions: {}
    variables:
      psrr_1m_db:
        display: psrr_1m_db
        unit: "dB"
    plot:
      psrr_1m_corners:
        type: xyplot
        xaxis: corner
        yaxis: psrr_1m_db

rows_outside_cace:
  margin:
    figure: margin.min_margin_mv
    description: "Worst VDS - VDSAT of every analog device, start-up switches exempt"
    minimum: 50
    unit: "mV"
    stretch: false
    reason: "Not a CACE testbench, but the op-point reader's own command, gangmargin margins, which reads every device of its cell at each corner"
  area:
    figure: bgr_top.area_um2
    description: "Area of the whole block. Stretch row, which gates nothing in signoff"
    maximum: 40000
    unit: "um2"
    stretch: true
    reason: "Not a CACE testbench, but a layout figure of bgr_top, which signoff measures from its layout"
