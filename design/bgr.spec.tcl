# Design specification of bgr_core

cell bgr_core

# Operating range
supply {min 3.0 nominal 3.3 max 3.6}
temperature {min -40 nominal 27 max 125}

# Branch current at 27 C and the output target
current 5e-6
vref 1.2

# Limits of the sizer's checks, in volts and as fractions
margin 0.05
stack_tolerance 0.15
density_tolerance 0.05
area_shift 0.010

# Stretch targets of the block
sigma_vref 6e-3
area_um2 40000

# Corner whose device model sets the widths
sizing_corner tt_typ_typ_3v3_27

# Layout grid of MOS widths and the widest finger
width_grid 0.1e-6
finger 5e-6

# Bipolar pair: Q2 has ratio times the units of Q1
hbt {ratio 8 units 1 current_branch a}

# Branch currents as multiples of the branch current; a divider carries the VBE of its HBT over its lower resistor
branches {
    a 1
    b 1
    output {1 minus multiplier}
    multiplier {divider Q3 R3B}
    tail_bias 1
    amplifier_a 0.5
    amplifier_b 0.5
    cascode_bias 0.5
    startup_sense 0
    startup_kick 0
}

# Matched groups: inversion coefficient at the sizing corner and channel length.
# The loads run at half the mirror's density, because at equal density they latch near 3.3 V.
groups {
    mirror {ic 30 l 5e-6}
    load {ic 15 l 5e-6}
    cascode {ic 6 l 3e-6}
    pair {ic 1.5 l 5e-6}
    tail {ic 4.5 l 5e-6}
}

# Bias devices outside the groups; a list of ic values is searched
devices {
    M15 {ic 4.5 l 5e-6}
    M14 {ic {100 150 200 300 400 600} l 10e-6}
}

# Start-up switches and the compensation capacitor, sized by hand
fixed {
    M9 {w 1e-6 l 1e-6 ng 1}
    M10 {w 2e-6 l 1e-6 ng 1}
    M11 {w 0.3e-6 l 10e-6 ng 1}
    CC {w 26e-6 l 26e-6}
}

# Resistors in units of one rppd strip: R1 from the current, RC searched for the least count
# that leaves every stack the guard above its need, and the output resistors as multiples of R1.
# R2 and the multiplier R3A/R3B are first-cut ratios until the zero-TC fit replaces them.
resistors {
    unit {w 0.5e-6 l 20.7e-6}
    R1 {from current}
    RC {units {2 3 4 5 6 7 8} guard 0.05}
    R2 {ratio 7}
    R3A {ratio 28}
    R3B {ratio 188}
}
