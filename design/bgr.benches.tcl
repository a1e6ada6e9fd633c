# Benches of the bgr block

# Cell under test, placed as Xdut, and the net and kind of each of its pins in symbol order. A sink pin
# takes a consumer in every bench. A source is its two nets, its value and an optional comment. Netlist
# and control lines go into both forms as written. A figure printed from several vectors gives one value
# for each, and must be the only printed figure of its bench.
cell bgr_top

# Topology of the cell, whose nodeset every bench starts from
topology bgr_top.topology.tcl

description "Bandgap reference with its eight-output bias distributor, the top cell of the bgr block"
pins {
    VDD {vdd power}
    VSS {0 ground}
    VREF {vref signal}
    IOUT0 {iout0 sink}
    IOUT1 {iout1 sink}
    IOUT2 {iout2 sink}
    IOUT3 {iout3 sink}
    IOUT4 {iout4 sink}
    IOUT5 {iout5 sink}
    IOUT6 {iout6 sink}
    IOUT7 {iout7 sink}
}

# Consumer on each sink pin: the kit device by its symbol, with its attributes and each of its pins on the
# consumer's node or on the rail. A zero-volt source from the node into the pin reads the current that the
# pin sinks, as i(v NET) for the pin's net NET: i(viout0) for IOUT0. The rail is a bench parameter, with
# its default where a row does not set it.
consumer {
    symbol sg13g2_pr/sg13_lv_pmos.sym
    attributes {model sg13_lv_pmos w 10u l 1u ng 1 m 1 spiceprefix X}
    pins {D node G node S rail B rail}
    rail {vdd12 1.2}
}

benches {
    op {
        title "bgr_top operating point: VREF and the current from VDD, all eight outputs loaded"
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
        title "bgr_top temperature coefficient: VREF from -40 to 125 C by the box method"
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
        title "bgr_top supply rejection: VREF's response to 1 V of AC in series with VDD"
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
        title "bgr_top start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value"
        parameters {tramp}
        sources {
            Vdd {vdd 0 {DC {vdd} PWL(0 0 {tramp} {vdd})}
                "DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0"}
        }
        netlist {
            * Go straight to gmin stepping, because at ss_cold the plain Newton iteration of the transient's own
            * operating point runs the HBT model into NaN, and the transient then stops before it starts
            .option rshunt=1e13 reltol=1e-5 noopiter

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

            * Power up from 0 V, with KLU in place of Sparse for the transient alone. Sparse refactors each step
            * with the pivots of the op, whose fill-in in the drawn device order made the 1 us ramp at ss_hot take
            * 349 s against 28 s. The op stays on Sparse, as in the reader's op decks, all 1626 of which converged in make shuffles.
            option klu
            tran $&tmax $&tstop 0 $&tmax
            wrdata startup.txt v(vref)
        }
        figures {
            t_start_us {post startup}
        }
    }

    dist {
        title "bgr_top distribution: the current that each output sinks from its consumer on vdd12"
        sources {
            Vdd {vdd 0 {dc {vdd}}}
        }
        netlist {
            .option rshunt=1e13 reltol=1e-5
        }
        control {
            op

            * Current into each output from its consumer, in uA
            let iout0_ua = i(viout0) * 1e6
            let iout1_ua = i(viout1) * 1e6
            let iout2_ua = i(viout2) * 1e6
            let iout3_ua = i(viout3) * 1e6
            let iout4_ua = i(viout4) * 1e6
            let iout5_ua = i(viout5) * 1e6
            let iout6_ua = i(viout6) * 1e6
            let iout7_ua = i(viout7) * 1e6
        }
        figures {
            iout_ua {print iout0_ua iout1_ua iout2_ua iout3_ua iout4_ua iout5_ua iout6_ua iout7_ua}
        }
    }
}

# Benches that rows name but that have no CACE testbench, and why
elsewhere {
    margin "Not a CACE testbench, but the op-point reader's own command, gangmargin margins, which reads every device of its cell at each corner"
}

# How far a CACE figure may lie from signoff's on the same schematic, by row: absolute in the row's unit,
# or relative to signoff's figure with an absolute floor. Where a figure has several values at one place,
# the least and the greatest are compared.
tolerances {
    vref {absolute 0.0005}
    tc {absolute 0.5}
    psrr_10k {absolute 0.5}
    psrr_1m {absolute 0.5}
    startup {relative 0.05 floor 0.01}
    iout {absolute 0.01}
}
