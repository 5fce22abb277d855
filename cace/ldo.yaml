name: ldo
description: 1.8 V low-dropout regulator fed by one Li-ion cell (3.0 V empty, 3.7 V nominal, 4.3 V full), 0 to 20 mA into 1 uF with 30 mOhm ESR
PDK: sky130A
cace_format: 5.2

authorship: {}

# the benches are the project's, copied by cace/benches.py with the lines
# that signoff would add in its deck header
paths:
  root: ..
  schematic: xschem
  templates: build/cace/templates
  netlist: build/cace/netlist
  runs: build/cace/runs
  scripts: cace

pins:
  VIN:
    description: battery, 3.0 to 4.3 V
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 4.3
  VOUT:
    description: 1.8 V output, drain of the pass device, 0 to 20 mA into 1 uF with 30 mOhm ESR
    type: power
    direction: output
  VSNS:
    description: top of the divider, joined to VOUT outside the block
    type: signal
    direction: input
  GND:
    description: ground
    type: ground
    direction: inout
  VREF:
    description: 0.9 V reference
    type: signal
    direction: input
  EN:
    description: enable, 1.8 V domain
    type: digital
    direction: input
  VDDL:
    description: 1.8 V control supply, 1.62 to 1.98 V
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98

# corner: a section of build/cace/corners.lib.spice, the kit's section of that
# name with the passives of the project's corner table (ss and sf high, ff and
# fs low); the vout row takes the mismatch sections, one seed per sample
default_conditions:
  corner:
    display: Corner
    enumerate: [tt, ss, ff, sf, fs]
  temperature:
    display: Temperature
    unit: °C
    enumerate: [-40, 27, 125]
  vdd:
    display: VIN
    description: battery voltage
    unit: V
    typical: 3.7
  vddl:
    display: VDDL
    description: control supply, 1.62 to 1.98 V; the limits hold at 1.8 V
    unit: V
    typical: 1.8
  iload:
    display: Load
    description: current that the bench draws from VOUT
    unit: A
    typical: 0.02
  sample:
    display: Sample
    description: seed of the mismatch draw
    typical: 1

parameters:
  dropout:
    display: Dropout
    description: VIN - VOUT at 20 mA, at the VIN where VOUT has fallen 2% below its value at VIN = 3.7 V
    spec:
      dropout:
        unit: mV
        maximum:
          value: 300
    tool:
      ngspice:
        template: tb_dropout.sch
        variables: []
        script: figures.py
        script_variables: [dropout]
        spiceinit_path: cace/spiceinit
    conditions:
      iload:
        typical: 0.02

  line_reg:
    display: Line regulation
    description: "|VOUT(4.3 V) - VOUT(3.0 V)| / 1.3 V at 20 mA"
    spec:
      line_reg:
        unit: mV/V
        maximum:
          value: 10
    tool:
      ngspice:
        template: tb_line.sch
        variables: []
        script: figures.py
        script_variables: [line_reg]
        spiceinit_path: cace/spiceinit
    conditions:
      iload:
        typical: 0.02

  load_reg:
    display: Load regulation
    description: "|VOUT(0 mA) - VOUT(20 mA)| / 20 mA at VIN = 3.7 V"
    spec:
      load_reg:
        unit: mV/mA
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: tb_load.sch
        variables: []
        script: figures.py
        script_variables: [load_reg]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        typical: 3.7

  pm:
    display: Phase margin
    description: phase margin of the loop gain from a loop probe in the feedback path, 1 uF with 30 mOhm ESR
    spec:
      pm:
        unit: deg
        minimum:
          value: 45
    tool:
      ngspice:
        template: tb_stb.sch
        variables: []
        script: figures.py
        script_variables: [pm]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        enumerate: [3.0, 3.7, 4.3]
      iload:
        enumerate: [0.0001, 0.001, 0.02]

  pm_no_load:
    display: Phase margin, no load
    description: "the same loop with no load: only the block's own current flows through the pass device"
    spec:
      pm:
        unit: deg
        minimum:
          value: 45
    tool:
      ngspice:
        template: tb_stb.sch
        variables: []
        script: figures.py
        script_variables: [pm]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        enumerate: [3.0, 3.7, 4.3]
      iload:
        typical: 0

  iq:
    display: Quiescent current
    description: battery current with EN high and no load, divider included
    spec:
      iq:
        unit: uA
        maximum:
          value: 100
    tool:
      ngspice:
        template: tb_iq.sch
        variables: []
        script: figures.py
        script_variables: [iq]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        enumerate: [3.0, 3.7, 4.3]

  vout:
    display: Output voltage
    description: 1.8 V +/-3% at VIN = 3.0 V and 20 mA, every corner and every sample of 40 with fixed seeds
    spec:
      vout:
        unit: V
        minimum:
          value: 1.746
        maximum:
          value: 1.854
    tool:
      ngspice:
        template: tb_vout.sch
        variables: []
        script: figures.py
        script_variables: [vout]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm, ss_mm, ff_mm, sf_mm, fs_mm]
      vdd:
        typical: 3.0
      iload:
        typical: 0.02
      sample:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  # stretch rows: cace shows each against its limit and passes it whatever the value
  psrr_1k:
    display: PSRR at 1 kHz (stretch, reported only)
    description: ripple rejection from VIN to VOUT at 1 kHz
    spec:
      psrr_1k:
        unit: dB
        minimum:
          value: 40
          fail: false
    tool:
      ngspice:
        template: tb_psrr.sch
        variables: []
        script: figures.py
        script_variables: [psrr_1k]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        typical: 3.7
      iload:
        enumerate: [0.0001, 0.02]

  undershoot:
    display: Load step undershoot (stretch, reported only)
    description: VOUT dip for a load step from 0.1 to 20 mA with a 1 us edge, VIN = 3.7 V
    spec:
      undershoot:
        unit: mV
        maximum:
          value: 50
          fail: false
    tool:
      ngspice:
        template: tb_step.sch
        variables: []
        script: figures.py
        script_variables: [undershoot]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        typical: 3.7

  startup:
    display: Start-up time (stretch, reported only)
    description: from EN rising to VOUT within 2% of its final value, 20 mA load, VIN = 3.7 V
    spec:
      t_start:
        unit: us
        maximum:
          value: 100
          fail: false
    tool:
      ngspice:
        template: tb_startup.sch
        variables: []
        script: figures.py
        script_variables: [t_start]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        typical: 3.7
