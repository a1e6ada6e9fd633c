# Benches of the bgr core

# Cell under test, placed as Xdut, and the net and kind of each of its pins in symbol order. A source is its
# two nets, its value and an optional comment. Netlist and control lines go into both forms as written.
cell bgr_core
description "Bandgap core of the bgr block, judged on its own until bgr_top has a schematic"
pins {
    VDD {vdd power}
    VSS {0 ground}
    VREF {vref signal}
}

benches {
    op {
        title "bgr_core operating point: VREF and the current from VDD"
        sources {
            Vdd {vdd 0 {dc {vdd}}}
        }
        netlist {
            * Shunt the nodes and tighten reltol, as the margin bench does, so that VREF is the converged value
            .option rshunt=1e13 reltol=1e-5
        }
        control {
            op
            let idd_ua = -i(vdd) * 1e6
        }
        figures {
            vref {print v(vref)}
            idd_ua {print idd_ua}
        }
    }

    tc {
        title "bgr_core temperature coefficient: VREF from -40 to 125 C by the box method"
        sources {
            Vdd {vdd 0 {dc {vdd}}}
        }
        netlist {
            * Shunt the nodes and tighten reltol, as the op bench does
            .option rshunt=1e13 reltol=1e-5
        }
        control {
            * Sweep down from 25 C and up from 30 C, because a sweep that starts cold can stall in gmin stepping
            dc temp 25 -40 -5
            wrdata cold.txt v(vref)
            dc temp 30 125 5
            wrdata hot.txt v(vref)

            * VREF at 27 C itself, which the 5 C grid steps over
            dc temp 27 27 1
            wrdata ref.txt v(vref)
        }
        figures {
            tc_ppm {post tc}
        }
    }

    psrr {
        title "bgr_core supply rejection: VREF's response to 1 V of AC in series with VDD"
        sources {
            Vdd {vdd 0 {dc {vdd} ac 1}}
        }
        netlist {
            .option rshunt=1e13 reltol=1e-5
        }
        control {
            ac dec 20 10 100Meg

            * VREF over the AC source, in dB
            let psrr_db = vdb(vref)
            meas ac psrr_10k_db find psrr_db at=10k
            meas ac psrr_1m_db find psrr_db at=1Meg
        }
        figures {
            psrr_10k_db meas
            psrr_1m_db meas
        }
    }

    startup {
        title "bgr_core start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value"
        parameters {tramp}
        sources {
            Vdd {vdd 0 {DC {vdd} PWL(0 0 {tramp} {vdd})}
                "DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0"}
        }
        netlist {
            .option rshunt=1e13 reltol=1e-5

            * Run 100 us past the ramp, twice the specification's time. The step is held to 10 ns on a fast ramp,
            * because a 50 ns step stopped with "Timestep too small" in the power-up study, and grows to 1 us on a slow one.
            .csparam tramp={tramp}
            .csparam tstop={tramp + 100u}
            .csparam tmax={min(10n + tramp / 1000, 1u)}
        }
        control {
            * Final value from the .op of the same deck, with the ramp and stop time for the reader
            op
            let vref_op = v(vref)
            echo "$&vref_op $&tramp $&tstop" > op.txt

            * Power up from 0 V
            tran $&tmax $&tstop 0 $&tmax
            wrdata startup.txt v(vref)
        }
        figures {
            t_start_us {post startup}
        }
    }
}

# Benches that rows name but that have no CACE testbench, and why
elsewhere {
    margin "Not a CACE testbench, but the op-point reader's own command, gangmargin margins, which reads every device of the core at each corner"
    dist "No CACE testbench yet, because bias_dist has no schematic, so the dist bench is not built"
}

# How far a CACE figure may lie from signoff's on the same schematic, by row: absolute in the row's unit,
# or relative to signoff's figure with an absolute floor
tolerances {
    vref {absolute 0.0005}
    tc {absolute 0.5}
    psrr_10k {absolute 0.5}
    psrr_1m {absolute 0.5}
    startup {relative 0.05 floor 0.01}
}
