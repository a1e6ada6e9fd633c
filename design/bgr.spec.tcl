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

# Bipolar pair: Q2 has ratio times the units of Q1, and Q3 as many as Q1. The mismatch budget
# chooses the unit count from the list.
hbt {ratio 8 units {1 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30} current_branch a}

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

# Matched groups: inversion coefficient at the sizing corner and channel length, and the
# factors by which the mismatch budget may draw W and L both larger.
# The loads run at half the mirror's density, because at equal density they latch near 3.3 V.
# They are never scaled, because their gates set the second pole of the loop.
groups {
    mirror {ic 30 l 5e-6 scales {1 2}}
    load {ic 15 l 5e-6}
    cascode {ic 6 l 3e-6}
    pair {ic 1.5 l 5e-6 scales {1 2 3}}
    tail {ic 4.5 l 5e-6}
}

# Bias devices outside the groups; a list of ic values is searched
devices {
    M15 {ic 4.5 l 5e-6}
    M14 {ic {100 150 200 300 400 600} l 10e-6}
}

# Start-up switches, sized by hand
fixed {
    M9 {w 1e-6 l 1e-6 ng 1}
    M10 {w 2e-6 l 1e-6 ng 1}
    M11 {w 0.3e-6 l 10e-6 ng 1}
}

# Compensation capacitor from PB to VDD: the least square side in um whose phase margin over the
# signoff corners is at least the minimum plus the guard, in degrees
compensation {
    capacitor CC
    sides {14 18 22 26 30 36 40 44 50}
    guard 5
    minimum 45
}

# Resistors in units of one rppd strip: R1 from the current, RC searched for the least count
# that leaves every stack the guard above its need, and R2, R3A and R3B fitted for the least box
# TC from the given start. The unit is 1 um wide, because at 0.5 um the R2/R1 ratio alone gave
# 2.8 mV of VREF sigma, and short enough that R1 takes four units, because with R1 as one unit a
# step of R2 moved the flat VREF by about 150 mV. The mismatch budget's area estimate takes the
# fit's start counts, so the unit count it chooses depends on them as well as on the fit.
resistors {
    unit {w 1e-6 l 10.4e-6}
    R1 {from current}
    RC {units {8 10 12 14 16 18 20 24 28 32} guard 0.05}
    R2 {fit 34}
    R3A {fit 29}
    R3B {fit 161}
}

# Zero-TC fit over the signoff corners, named as in the tool's set: box TC limit in ppm/C,
# VREF window about the target at the sizing corner, R2 search span and R3B range in units,
# and the VREF range of the specification
tc_fit {
    corners {tt_typ_typ_3v3_27 ss_wcs_wcs_3v0_m40 ss_wcs_wcs_3v0_125 ff_bcs_bcs_3v6_m40 ff_bcs_bcs_3v6_125 ss_bcs_bcs_3v0_125}
    limit 40
    window 0.02
    r2_span 2
    r3b_range {60 240}
    vref_range {1.15 1.25}
}
