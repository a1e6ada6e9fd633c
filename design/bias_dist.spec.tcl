# Design specification of bias_dist

cell bias_dist

# Operating range
supply {min 3.0 nominal 3.3 max 3.6}
temperature {min -40 nominal 27 max 125}

# Current of RSET at 27 C. The outputs sink twice this, which puts them between their slow-hot and fast-cold
# values in the 8 to 12 uA window of the specification.
current 4.95e-6

# Limits of the sizer's checks, in volts and as fractions
margin 0.05
stack_tolerance 0.15
density_tolerance 0.05
area_shift 0.010

# Corner whose device model sets the widths
sizing_corner tt_typ_typ_3v3_27

# Layout grid of MOS widths and the widest finger
width_grid 0.1e-6
finger 5e-6

# Branch currents as multiples of the current of RSET
branches {
    set 1
    amplifier_a 0.5
    amplifier_b 0.5
    reference 1
    cascode_bias 0.4
    out0 2
    out1 2
    out2 2
    out3 2
    out4 2
    out5 2
    out6 2
    out7 2
    startup_sense 0
    startup_kick 0
}

# Matched groups: inversion coefficient at the sizing corner and channel length.
# The sinks run at a low inversion level, so that two saturation voltages and margins fit under the
# consumer's node at ss and 125 C, and at 5 um, because at 2 um four times the area moved their VGS by 19 mV.
groups {
    source {ic 30 l 10e-6}
    load {ic 30 l 5e-6}
    pair {ic 5 l 4e-6}
    sink {ic 1.5 l 5e-6}
}

# Devices sized alone: the follower, the cascodes, and the diode that sets the cascode gates, searched over
# its inversion level. A cascode's VGS only moves the drain of its sink, so the cascodes form no matched
# group. They run at half the sinks' inversion level, because at the same level MRC lacked 6.7 mV between
# the gate of MR and its drain at ff and 125 C.
devices {
    MF {ic 5 l 2e-6}
    MRC {ic 0.7 l 2e-6}
    MOC0 {ic 0.7 l 2e-6}
    MOC1 {ic 0.7 l 2e-6}
    MOC2 {ic 0.7 l 2e-6}
    MOC3 {ic 0.7 l 2e-6}
    MOC4 {ic 0.7 l 2e-6}
    MOC5 {ic 0.7 l 2e-6}
    MOC6 {ic 0.7 l 2e-6}
    MOC7 {ic 0.7 l 2e-6}
    MCB {ic {15 20 25 30 35 40 50 60} l 10e-6}
}

# Start-up, sized by hand: MSP senses the mirror, MSN pulls its node down weakly, and MSK feeds the gates of
# the sinks, and so the amplifier's tail, while the mirror carries no current. MSK feeds NG rather than the
# follower's gate, because a kick on that gate fought the amplifier, and the op of bgr_top then failed to
# converge at tt, wcs, 3.0 V and 125 C.
fixed {
    MSP {w 1e-6 l 5e-6 ng 1}
    MSN {w 0.3e-6 l 20e-6 ng 1}
    MSK {w 1e-6 l 4e-6 ng 1}
}

# RSET as a chain of the core's rppd unit, with VREF across it
resistors {
    unit {w 1e-6 l 10.4e-6}
    RSET {across VREF}
}

# Compensation capacitor from the amplifier's output to VSS: the least square side in um whose phase
# margin over the signoff corners is at least the minimum plus the guard, in degrees
compensation {
    capacitor CD
    sides {8 10 12 14 16 18 22 26 30}
    guard 5
    minimum 45
    corners {tt_typ_typ_3v3_27 ss_wcs_wcs_3v0_m40 ss_wcs_wcs_3v0_125 ff_bcs_bcs_3v6_m40 ff_bcs_bcs_3v6_125 ss_bcs_bcs_3v0_125}
}
