Design review
=============

This table carries every finding raised against the plan of the bgr block, in the project's words. The first ten come from the first review of the plan, which was made before any design work. Row 12 is a case from a second reading of the plan, which was run as a study here, and rows 13 to 17 come from a reading of the plan after the lift changed. Rows 18 to 23 were found while the first-cut core and the op-point reader were built, rows 24 to 27 while the equation sizer was built, rows 28 to 31 in the sizing study, and row 32 while the core benches were built, each by the simulation or run that its row names. Rows 33 to 37 are findings 18 to 22 of the plan's review, from a reading of the plan after the sizing study. Rows 38 to 43 were found while bias_dist was sized and bgr_top was built, row 44 while res_array was laid out, and row 45 while the core's schematic was redrawn. Rows 46 to 55 are findings 23 to 32 of the plan's review, from readings of the plan after the kit-LVS and klayout-pex steps were added and after the order of work changed, and rows 56 and 57 were found while the operating point was made to hold in any device order. The column "Covered by" names the test, run or signoff item that holds each fix. Where that does not exist yet, it says so, and the matching row of ``signoff/pending`` keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 6 24 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain VBE3 + I R2 output cannot meet the vref and tc rows together.
     - The npn13G2 model has an activation energy of 1.056 eV, so the flat point of VBE + (R2/R1) dVBE lies near 1.04 V. An ideal-loop core at hbt_typ gives 18 ppm/C at 1.04 V and 470 ppm/C at 1.20 V.
     - high
     - Q3 gets a VBE multiplier (R3A, R3B, about 1.15). The sizer fits R2/R1 and the multiplier from a simulated temperature sweep. hbt_array brings the collector and base of Q3 out separately (ports C3 and B3) for it.
     - ``gangmargin size`` fits R2, R3A and R3B from temperature sweeps of the unit-drawn core at the signoff corners (``make size-check`` in every CI run). The sized schematic gives VREF 1.1849 V at tt and a worst box TC of 21.7 ppm/C (``doc/reports/sizing.md``), and the op bench gives the same VREF on the schematic (``signoff sim signoff/bgr.toml op --schematic``). Tests ``fit-flat``, ``fit-just-past``, ``fit-worst-corner`` and ``fit-worst-corner-swapped`` hold the fit on a synthetic core. The tc bench gives 21.67 ppm/C at ss_cold and ss_hot on the schematic (item tc/schematic), and test ``tc-op-runs`` holds it within 0.1 ppm/C of separate op runs. The row waits for the layout (``bgr:spec:tc``).
   * - 2
     - The tail_triode fault, planted by narrowing M4 alone, raises the margin of M4.
     - M4 mirrors M13, so its VDSAT follows M13's gate. At ss and 125 C, M4 from 20 um to 1 um takes the tail current from 4.8 to 0.25 uA and the margin from +37 to +179 mV, so spec:margin never flips.
     - high
     - The patch narrows M4 and M13 by the same factor. The margin then falls through 45, 18, -21 and -101 mV at 20, 10, 5 and 2 um. The psrr_10k entry is kept, and listed as a miss if it does not flip.
     - Not yet. The fault needs bgr_core (pending row ``fault:tail_triode``).
   * - 3
     - The start-up bench passes a core that never starts.
     - A dead core at ss and -40 C holds VREF at 5 mV from 5 to 200 us, so a final value taken at the end of the run gives a start-up time of 0.99 us.
     - high
     - The final value is the ``.op`` of the same deck. The measure has no value if VREF ends below 1.0 V or more than 1 % from the ``.op``. Ramps of 1 us and 1 ms are run.
     - The startup bench (``benches/startup.sp``, read by ``gangmargin figure startup``) at every signoff corner and both ramps, 1.329 us at worst on the schematic (item startup/schematic). Test ``startup-no-switches`` runs the core without its start-up circuit at ss_cold, which has no figure at either ramp, and the reader's tests in ``tests/figures.test`` give a core that never starts and an end more than 1 % from the ``.op``. The row waits for the layout (``bgr:spec:startup``).
   * - 4
     - The start-up switches lose their exemption on the extracted netlist.
     - Magic writes one device per finger with drain and source in either order, and rc extraction splits nets into NET__n pieces. A conducting switch (VDS 3.6 mV, vdss 186 mV, margin -182 mV) then matches no switch and fails the margin row at every corner.
     - high
     - The reader matches each extracted device on model, gate net and the unordered drain-source pair, after stripping ``__n``. An unmatched device is not exempt.
     - The reader (``gangmargin/lib/oppoint.tcl``) matches this way and strips everything from the first ``__`` (see row 23). Tests ``match-magic-form`` (a hand-written netlist in Magic's form with split pieces and an unmatched device), ``extracted-c`` and ``extracted-rc`` (a two-finger switch and a second device on the same gate, laid out and extracted by ``signoff extract`` at test time).
   * - 5
     - The amplifier tail binds at the hot corner, and the budget left out body effect.
     - The input pair's VGS is 63 to 75 mV higher with its source at the tail node, and M4's vdss rises 1.6 times from -40 to 125 C. A 20/2 pair on a 6/2 tail keeps 26 mV at ss_hot, and the crossing ss, hbt_bcs, res_bcs at 125 C keeps 26 mV with a 10/2 tail.
     - high
     - The budget uses bulk-referred VGS and sizes the tail at the hot corner. The crossing ss_hot_bcs is a signoff corner. The hand formulas use EKV with body effect inside the 15 % stack check.
     - ss_hot_bcs is a corner of the locked specification, and the margin bench runs it on the sized schematic, where the tail M4 keeps 105.69 mV with RC of 14 units of 10.4 um and a 28.8/5 um tail. ``gangmargin size`` sizes RC for the tail's guard over all 271 corners and holds every stack within 15 % of the operating point, with a square-root body law in the EKV formula (``make size-check`` in every CI run). Test ``size-no-body-effect`` runs a copy without body effect, which misses the tail node by more than 15 % at ss_bcs_bcs_3v0_125. The sizer's option table (``doc/reports/sizing.md``) gives the tail's hand margin for each repair: -223 mV with no lift, a longer pair or the cascodes alone, -164 mV with a tail four times wider, and 101 mV with either lift. The margin row waits for the layout (``bgr:spec:margin``).
   * - 6
     - CI time was budgeted for eight cores only.
     - signoff gives each fault copy cores divided by faults. On two cores, with half the work parallel, CI would take about 88 minutes against 60.
     - high
     - The target is under 30 minutes on eight cores. The wall time of .ci/run is measured on eight cores and once with ``taskset -c 0,1`` and written in the README. The start-up bench bounds its time step.
     - The README records both times. At 1e6a655, with the start-up bench and two faults, .ci/run took 895 s on eight cores and 1850 s with ``taskset -c 0,1``. The startup bench holds its step to 10 ns on the 1 us ramp and 1 us on the 1 ms ramp. No layout fault runs yet, so the two-core figure must be measured again when the first one lands.
   * - 7
     - The mismatch budget missed its two largest terms.
     - Each npn13G2 instance has its own 10 % area sigma. Over 40 samples the bipolar term is 24 mV at 1:8:1 units and 9 mV at 8:64:8, the mirror term with the lift is 10.9 mV (10/5 um) or 5.9 mV (20/10 um), and the rppd term is 2.7 mV, 28.9 mV in all against the 6 mV stretch row.
     - medium
     - Each device has n units (n : 8n : n), chosen by the sizer against the sigma and area rows, with a sigma report term by term.
     - The mismatch budget of ``gangmargin size`` adds the HBT, pair, mirror and resistor terms and chooses n = 12 with the pair drawn at twice its W and L: 8.85 mV by the budget against 8.60 mV from 40 samples of the schematic (``signoff sim signoff/bgr.toml op --schematic``, report ``doc/reports/sizing.md``). No candidate meets 6 mV inside the 40,000 um2 area estimate, so the sigma target is given up and stays on ``stretch:sigma_vref``. Tests ``budget-hbt-hand``, ``budget-largest`` and ``budget-separate-larger``.
   * - 8
     - The distributor's current window and output compliance were too tight.
     - RSET alone spans 8.95 to 11.17 uA, and a VREF sigma of 2 % moves all eight outputs together. An output at 10/1 um has a vdss of 0.20 V at ss and 125 C, so compliance is 0.5 V, above the 0.46 V node of a 2/1 um consumer.
     - medium
     - The window is 8 to 12 uA at consumer rails of 1.08 and 1.32 V, with a 40-sample row. Each output keeps vdss at 0.2 V or less, and the consumer is fixed at 10/1 um so that its node stays at 0.6 V or more.
     - The dist bench on the schematic of bgr_top, with the consumers at 10/1 um on rails of 1.08 and 1.32 V (items iout/schematic and iout_mc/schematic of ``signoff run signoff/bgr.toml``, 8.976 to 11.104 uA over the corners and 9.715 to 10.231 uA over the 40 samples). The sizer holds every output at 0.5 V, below the consumer's node at every corner (0.505 V at ss and -40 C), and ``make margins`` reads every device with the consumers on both rails at all 271 corners. Test ``dist-rset-corners`` holds ISET to VREF / RSET and each output to twice ISET within 2 % at every signoff corner, with 2 VREF / RSET from 8.95 to 11.05 uA over the rppd corners. The rows wait for the layout (``bgr:spec:iout``, ``bgr:spec:iout_mc``).
   * - 9
     - VCE is not an output of the VBIC model.
     - ngspice's VBIC gives vbe, vbc, ic and ib but no vce, so a reader that asks for vce fails every run.
     - medium
     - VCE is computed as vbe - vbc.
     - Test ``name-pins`` runs one device of each kit kind once and fails if any name the reader uses is missing. VBIC takes vbe and vbc inside the terminal resistances, so a diode-connected unit at 40 uA shows 4 mV of vbc (test ``name-pins-magnitudes``).
   * - 10
     - A 3 x 3 hbt_array cannot hold Q1, Q2, Q3 and dummies.
     - 1 + 8 + 1 = 10 active units.
     - medium
     - The grid is the near-square one whose outline has the shortest long side (7 x 5 units with the dummy ring for n = 1). Q1 sits in the centre, Q2 around it and Q3 outside that, in pairs mirrored through the centre, inside a ring of dummies and a contacted p+ guard ring.
     - signoff drc, lvs and pex of hbt_array in every CI run, the guard-ring rule (``rules/guard_ring.py``) with its tests, and tests ``netlist-units``, ``grid-rule-agrees``, ``grid-placement-all`` and ``layout-grid-*``. The grid rule and sign-off at n = 16 and 20 are in ``doc/reports/hbt_array.md``.
   * - 11
     - The margin and iout rows would be lost in the lock copy (not taken).
     - The finding expected the locked file to be overwritten or to fail the lock check.
     - none
     - Not taken, because the project copies the whole locked file, rows included, and the lock check compares it. The second point, that the tool's corner set holds every signoff corner, stands.
     - signoff lock in every CI run, and the tests of ``tests/corners.test`` that hold every signoff corner, as the full tuple, in the tool's set. The margin, iout and iout_mc rows reach signoff, which judges them on the schematic of bgr_top (items margin/schematic, iout/schematic and iout_mc/schematic).
   * - 12
     - Separate lift resistors multiply the mirror mismatch and use up the 6 mV sigma.
     - With RCA and RCB, a mirror mismatch d between branches A and B moves VREF by 3.15 V x d and an RCA/RCB mismatch by -2.73 V x dR/R (simulated, against 2.8 V and 2.45 V by hand), so 0.2 % of mirror mismatch costs 6.3 mV.
     - medium
     - The lift becomes one resistor RC of about 35 kohm from the joined emitters of Q1 and Q2 to VSS, carrying both branch currents, and the amplifier compares A and B. The mirror term falls to 0.41 V x d and the resistor term is gone, with the same input common mode from -40 to 125 C. hbt_array brings the joined emitters out as port E12. The planted resistor fault moves from RCB to R1.
     - The lift study (``design/studies/lift/run_lift.sh``, report in ``doc/reports/lift_mismatch.md``). The sized bgr_core has the one resistor RC (14 units, 38.4 kohm) from E12 to VSS. The sizer's option table sets the separate lift's offset terms beside the common lift's at the sized point (17.3 and 5.2 mV against 2.1 mV), and test ``lift-separate-study`` holds its formula within 5 % of the study's 3.15 V and -2.73 V.
   * - 13
     - The TC fit does not survive resistors built from units.
     - Each rppd unit adds two heads with a temperature coefficient of their own. R2 as 7 units of 20.7 um is 74.61 kohm against 73.77 kohm as one 145 um segment, and 1 % moves the box TC by about 7.5 ppm/C.
     - high
     - The schematic draws every resistor as the layout's series units, the sizer fits on that schematic, and the tc row is judged on the extracted netlist.
     - ``res_array`` is written from ``design/sizes.tcl`` as chains of one rppd unit (now w 1 um, l 10.4 um), and the zero-TC fit runs on that netlist (``make size-check``). Tests ``core-resistor-units`` (every resistor of the netlisted core is a chain of the unit), ``core-resistor-units-planted`` (a longer unit is caught), ``res-spice-xschem`` and ``netlist-chains``. The layout draws the same units from the netlist (``layout/res_array.py``), and the rule ``rules/res_units.py`` counts each resistor's units and measures each unit in the GDS against ``design/sizes.tcl`` (``make rules`` in every CI run). Its tests ``res_units-2.2`` to ``res_units-2.5`` fail a unit short, a unit extra, a unit 10.42 um long and a unit 1.02 um wide, ``res_units-2.6`` two chains bridged, ``res_units-3.*`` missing and garbled files, and ``res_units-array`` passes the real cell. The tc bench on the extracted core waits for bgr_core's layout (``bgr:spec:tc``).
   * - 14
     - The worst TC is an HBT x RES crossing outside the signoff set.
     - The IS and sheet corners tilt VREF in proportion to T, multiplied by 1 + R3A/R3B. With an ideal loop and R2 fitted at tt, the signoff pairs give 21.4 to 32.8 ppm/C but hbt_wcs with res_bcs gives 49.3 ppm/C.
     - high
     - The fit minimises the worst TC over the signoff corners, and ``make crossings`` lists every pair over 40 ppm/C as a row until the trim lands.
     - The fit takes the worst box TC over the signoff corners (tests ``fit-worst-corner`` and ``fit-worst-corner-swapped``). The sizer sweeps the nine HBT x RES pairs at tt and 3.3 V, all under 40 ppm/C (worst 38.5 ppm/C at hbt_wcs with res_bcs, ``doc/reports/sizing.md``). ``make crossings`` at the other processes and supplies is not built (``study:crossings``).
   * - 15
     - The tool's corner set could not simulate the whole block.
     - CC is cap_cmim, defined only through cornerCAP, and the distributor's consumer needs cornerMOSlv. Without tt at 3.3 V the corner-set test either fails or, loosened to process names, passes wrongly.
     - medium
     - ``design/corners.tcl`` sets cap from res and lv MOS from hv MOS, and adds tt at 3.3 V and 27 C with typical passives.
     - ``tests/corners.test`` compares each signoff corner as the full tuple, with a case that differs in cap alone. ``make margins`` runs the core with CC at all 271 points, and the sizer's fit and loop-gain runs take the signoff corners from the same set.
   * - 16
     - The start-up reference read 0 V.
     - The ``.op`` of a deck whose VDD is ``PWL(0 0 {tramp} {vdd})`` takes the value at t = 0.
     - medium
     - VDD is written as ``DC {vdd} PWL(...)``, and an ``.op`` VREF under 1.0 V fails the run.
     - The startup bench writes VDD this way, and the reader fails a run whose ``.op`` VREF is under 1.0 V (test ``startup-low-op`` in ``tests/figures.test``). The ``.op`` gives 1.177 to 1.193 V at the six signoff corners.
   * - 17
     - The planted resistor fault needed a stated size.
     - With one common RC, R1 at +9.5 % gives 1.156 V and at -9.5 % 1.234 V, both inside the window.
     - medium
     - shift_resistor lengthens R1 by 30 %, and lift_short halves RC and must fail spec:margin at ss_hot_bcs.
     - Not yet (``fault:shift_resistor``; lift_short comes with the layout of the core).
   * - 18
     - A cascoded tail-bias branch gives the core a second zero-current state.
     - With M12C, the cascode gate PC comes from M14 and M15, M15 from NB, and NB through M12C from PC. In a 1 us power-up at ff, bcs, 3.6 V and -40 C, the start-up switch pulls PB to 0 V while PC sits at 3.25 V and NB at 0.24 V, every cascode stays off and VREF ends at 0.069 mV.
     - high
     - M12 feeds M13 without a cascode, so NB follows PB alone and the start-up kick reaches the cascode bias. The tail current does not need the cascode.
     - The first-cut schematic has no M12C, and the topology's tail_bias branch is M12, M13. The states study (``design/studies/states/run_states.sh``, report ``doc/reports/core_states.md``) repeats the power-up with M12C put back, and powers up the drawn core to between 1.1889 and 1.2090 V at the six signoff corners with a 10 ns maximum step. No signoff bench holds it yet (``bgr:spec:startup``).
   * - 19
     - Amplifier loads at the current density of M1 let the core latch at a high current.
     - With M7 and M8 at half the width of M1 (the same density at 2.5 uA), the ``.op`` at ff, bcs, 3.6 V finds VREF at 3.31 V (-40 C) and 3.13 V (125 C), and a transient from it stays there after a supply step of +50 mV or -50 mV (VREF 3.07 to 3.33 V). In that state M7 carries 46 uA (33 uA at 125 C) and holds the load node PL 18 mV above the tail node, so M5 and M6 sit in triode (VDS - VDSAT of -0.81 and -0.93 V). With these loads the ``.op`` finds no solution at all at tt and at ss_hot.
     - high
     - M7 and M8 run at half the density of M1 (10/5 um each at 2.5 uA). A 200 uA pull on PB for 2 us then returns the core to its ``.op`` value, 1.1889 to 1.2090 V, at all six signoff corners, where the equal loads stay latched at 3.34 V (ff_cold) and 3.06 V (ff_hot). At ss_cold and ss_hot_bcs, where both load sizes start, the equal loads put VREF 2.7 and 5.8 mV higher. The input-referred offset of the change has not been computed.
     - The first-cut schematic, and the states study (``design/studies/states/run_states.sh``, report ``doc/reports/core_states.md``), which runs the ``.op``, the kick and the supply steps. The ``.op`` of every one of the 271 tool corners lands in the started window of VREF (``make margins``). No signoff bench holds the kick yet.
   * - 20
     - The rppd unit chains stall ngspice's operating point.
     - At sf_wcs_wcs_3v6_27 and tt_wcs_bcs_3v6_27 the 228 rppd units leave the matrix singular in gmin stepping; the op takes 62 s and 47 s and then fails.
     - medium
     - The reader puts a 10 Tohm shunt on every node and sets reltol to 1e-5. All 271 corners then converge, and the shunt moves VREF by 5 uV at ss_typ_typ_3v6_125. The default reltol of 1e-3 left VREF 0.3 mV from its converged value there.
     - ``make margins`` in every CI run. The op, tc, psrr and startup benches of signoff carry the same two options.
   * - 21
     - ngspice reports a transient fallback as a converged operating point.
     - ngspice 45 runs a transient op when gmin and source stepping fail, and on a deck with no DC solution it prints "Transient op finished successfully" with v(x) = 1e9 V.
     - medium
     - The reader fails any run whose log shows the transient fallback, an error line or an aborted simulation.
     - Test ``no-dc-solution`` runs such a deck through ngspice and the reader's log check.
   * - 22
     - A 1 us power-up aborts in ngspice at most corners with the default solver.
     - With ``tran 10n 100u 0 50n`` and the trapezoidal method, the power-up of the drawn core stops with "Timestep too small" at tt, ss_cold, ss_hot and ff_hot, between 0.35 and 0.51 us, at Q1 or Q3. With ``method=gear`` it stops at ss_hot_bcs instead. Only a 10 ns maximum step reaches 100 us at all six signoff corners.
     - medium
     - The startup bench bounds its step at 10 ns or less and counts a run that stops as a failure.
     - The states study (``design/studies/states/run_states.sh``, report ``doc/reports/core_states.md``). The startup bench holds its step to 10 ns on the 1 us ramp and 1 us on the 1 ms ramp, and every one of its twelve runs on the schematic reaches its stop time. The reader fails a transient that ends early (test ``startup-short`` in ``tests/figures.test``).
   * - 23
     - Net pieces of an rc extraction are not named NET__n.
     - ``signoff extract`` with rc parasitics writes pieces such as ``D__label2xt0``, so stripping a numeric suffix would leave them apart from their net.
     - low
     - The reader strips everything from the first ``__``.
     - Tests ``base-net`` and ``extracted-rc``.
   * - 24
     - The first-cut lengths fail the area-scaling check.
     - Diode-connected at their own current, NMOS devices at L = 2 um move VGS by 12.7 to 17.8 mV (tail, W/L 5) and 13.3 to 20.4 mV (pair, W/L 10) when W and L are doubled, over tt, ss and ff from -40 to 125 C. The 10/1 um PMOS cascodes move by 14.5 to 19.4 mV.
     - medium
     - The specification draws the NMOS groups and M15 at L = 5 um and the cascodes at L = 3 um. The largest shift of the sized core is 9.20 mV (M4 and M13 at ff_bcs_wcs_3v0_125).
     - The area-scaling check of ``gangmargin size`` at all 271 corners (``make size-check``), and test ``area-edges``.
   * - 25
     - The EKV saturation voltage reads high against PSP's vdss.
     - 2 UT sqrt(IC + 1/4) + 3 UT lies 3 to 5 % above vdss in weak inversion and 9 to 28 % above it from IC = 0.5 upwards (sg13_hv_nmos and sg13_hv_pmos at L = 3 and 5 um, tt, 27 C), so the amplifier branch's hand need ran 16 % over the simulated one at ss_bcs_bcs_3v0_m40.
     - medium
     - The sizer scales the EKV value by a saturation factor of each model, length and corner, measured once from PSP's vdss at IC = 1 in the device sweep (0.88 to 0.90 at tt). The largest branch need error over the 271 corners is then 5.3 %.
     - The stack check of ``gangmargin size`` (``make size-check``), and tests ``hand-vdsat`` and ``extract-recovers``.
   * - 26
     - The specific current was read at the wrong gm/ID.
     - For the interpolation IC = ln^2(1 + exp(v / 2)), gm n UT / ID is (1 - exp(-sqrt(IC))) / sqrt(IC), which is 0.632 at IC = 1. The value 0.618 belongs to the charge-based form IC = q^2 + q. Read at 0.618, a synthetic device came back with its threshold more than 3 mV off and its specific current more than 5 % off.
     - low
     - The extraction reads IC = 1 where gm n UT / ID is 1 - 1/e.
     - Test ``extract-recovers``, which extracts a synthetic EKV device.
   * - 27
     - EKV without mobility reduction, and a linear body effect, miss strong inversion and the cascodes.
     - With the specific current from IC = 1, the hand VSG of the mirror (IC 25) is 38 mV low and of M14 (IC 270) 111 mV low at tt. A body effect linear in the source bias, taken at 0.3 V, puts the cascodes' VSG 42 to 77 mV high at their 0.9 V of source bias.
     - medium
     - The model carries a mobility reduction theta, fitted from the sweep over IC 0.3 to 500, and a square-root body law with gamma and phi from sweeps at 0.3 and 1.0 V of source bias. The largest node error over the 271 corners is then 4.3 %.
     - The stack check of ``gangmargin size``, and tests ``hand-vgs``, ``hand-vgs-mobility`` and ``hand-tail-stack``.
   * - 28
     - With R1 as one rppd unit, the zero-TC fit cannot reach VREF.
     - The flat point needs R2/R1 to a fraction of a unit. At n = 18 with R1 one unit of 41.4 um, R2 of 7 units gave a VREF near 1.11 V that fell with temperature and 9 units one near 1.22 V that rose, and the fit ended at a worst box TC of 109 ppm/C.
     - high
     - The unit is 10.4 um long, so R1 takes four units and one unit of R2 moves VREF by about 14 mV. The multiplier ratio R3A/R3B takes the finer steps.
     - ``make size-check``, whose fit gives a worst box TC of 21.7 ppm/C with R2 of 33 units.
   * - 29
     - The resistor ratio takes 2.8 mV of VREF sigma at a width of 0.5 um.
     - One rppd unit of 0.5 x 20.7 um has a relative sigma of 0.68 % (200 units with the kit's mismatch models), and R2/R1 reaches VREF through I R2.
     - medium
     - The unit is 1 um wide. The resistor term is then 1.38 mV.
     - The budget of ``gangmargin size`` (``doc/reports/sizing.md``), which measures the unit's sigma in every run.
   * - 30
     - Scaling the input pair for mismatch costs phase margin.
     - With the pair at 10 um instead of 5 um, the phase margin at tt with CC of 26 um fell from 62.0 to 32.6 degrees (``gangmargin stability -cc``), and with the loads at twice their W and L as well no CC up to 36 um kept 45 degrees.
     - medium
     - The loads are never scaled, and CC is sized from the loop gain at every signoff corner after the budget. CC is 40 um, with 55.4 degrees at ff_hot.
     - The loop-gain runs of ``gangmargin size`` (``make size-check``) and the stability bench (``signoff sim signoff/bgr.toml stability --schematic``).
   * - 31
     - The 6 mV sigma and 40,000 um2 area targets cannot both be met.
     - The HBT term grows with n because the PTAT share I R2 rises as VBE falls. By the budget, even 30 HBT units with the pair at three times and the mirror at twice their W and L give 6.37 mV, at an estimated 62,700 um2.
     - medium
     - The sizer keeps the area and takes the least sigma inside it, because a trim can take out an offset later but not area.
     - The budget table of ``doc/reports/sizing.md`` and the pending row ``stretch:sigma_vref``.
   * - 32
     - An ``.op`` VREF of 1.0 V or more does not show that the core starts.
     - Without M9, M10 and M11 the ``.op`` at ss_cold still gives 1.1883 V, the started state, because it is solved by gmin stepping and not by a power-up. The transient from 0 V leaves VREF under 0.5 mV at all six signoff corners and both ramps.
     - medium
     - The startup bench tells a dead core by the end of its transient, where VREF under 1.0 V leaves the run without a figure. signoff counts such a run as an error, which a ``[[fault]]`` entry does not take as a catch, so the dead core is a project test and not a signoff fault.
     - Test ``startup-no-switches`` in ``tests/benches.test`` on a copy patched by ``tests/faults/dead_core.patch``, and ``startup-dead`` and ``startup-command-dead`` in ``tests/figures.test``.
   * - 33
     - Row-end MOS dummies fail the margin row on every extracted netlist.
     - signoff's extracted netlist keeps every MOS finger that Magic finds, dummies included. A dummy with drain, gate and source on its rail has VDS = 0 and a vdss of 79 to 134 mV, so its margin is -79 to -134 mV at every corner.
     - high
     - The reader recognises a MOS dummy by its nets (every terminal on one rail, or drain and source on one rail with the gate on the off rail), lists it apart, and still fails every other unmatched device.
     - Not yet. The reader sets HBT dummies apart by their nets, but not MOS dummies, and no extracted core carries any until bgr_core is laid out (``cell:bgr_core``).
   * - 34
     - tail_triode at a third of the width leaves M4 saturated, and its psrr_10k entry cannot flip.
     - M4, M13 and M15 at a third keep M4 at 15 to 20 mV at ss_hot_bcs and 55.6 mV at ss_hot. At a sixth M4 falls to -75.6 and -27.0 mV. PSRR at 10 kHz moves from -66.67 to -66.58 dB at a third and to -66.17 dB at an eighth, and the worst PSRR corner, ff_hot, keeps M4 at 99.6 mV.
     - medium
     - The fault narrows M4, M13 and M15 to a sixth. The psrr_10k entry is written and listed as a miss with these figures, and the design is not weakened.
     - Not yet (``fault:tail_triode``).
   * - 35
     - CC cannot be wired under the layer plan.
     - The cmim PCell at 40 x 40 um draws a 41.2 um Metal5 bottom plate and a 39.06 um TopMetal1 top plate, while the plan kept every TopMetal out. PB is CC's first terminal, which signoff reads as the top plate, so PB's plate floats and LVS fails.
     - medium
     - CC's footprint uses Metal5, TopVia1 and TopMetal1, with PB on the top plate through TopVia1, and the LEF obstructs Metal5 and TopMetal1 over CC.
     - Not yet. It comes with the layout of bgr_core (``cell:bgr_core``) and the LEF writer (``view:lef``).
   * - 36
     - The floorplan is over the area row, and the input pair cannot be split evenly.
     - The region estimates add up to 34,115 um2, about 41,000 um2 with 20 % for routing. With PCell boxes M5 and M6 are 198 x 5.8 um each. At 19 fingers the two halves of a common-centroid pair differ by a finger, so their centroids sit 10.4 um apart.
     - medium
     - The sizer rounds a common-centroid pair to a multiple of 4 fingers. Nets between groups run over the arrays on Metal3 and Metal4, and the layout report sets each region's real area against its estimate.
     - Not yet. M5 and M6 are still at 19 fingers in ``design/sizes.tcl``, and the rounding and the layout report come with the layout of bgr_core (``cell:bgr_core``, ``stretch:area``).
   * - 37
     - One source for CACE and signoff cannot be an xschem testbench as it stands, and the comparison mixed netlists.
     - A CACE testbench holds CACE placeholders that do not run before CACE fills them in, and carries its own corner models, while signoff drops a deck's models and supplies its own. margin is a command and area a layout figure. Comparing CACE on the schematic with signoff's extracted figures mixes two netlists.
     - medium
     - Each bench is described once, in ``design/bgr.benches.tcl``, and ``gangmargin cace`` writes from it both the plain deck and the CACE testbench. margin and area are not CACE testbenches, and the datasheet lists them apart. CACE is compared with ``signoff sim --schematic`` on the same schematic, within tolerances stated in the description.
     - ``make cace-check`` in every CI run, which runs CACE at tt and ``gangmargin cace-compare -corner tt`` against the figures at tt of CI's own ``signoff run signoff/bgr.toml``, judged on the schematic of bgr_top (outside CI, against ``signoff sim signoff/bgr.toml op tc psrr startup dist --schematic --corner tt``). In ``tests/cace.test``, tests ``compare-*`` hold each tolerance just inside and just outside in both orders, tests ``cace-forms-*`` hold the two forms of each bench to the same circuit, analyses and measures, and ``cace-written`` holds the committed files to the writer. The fault ``compare_loose`` doubles the absolute tolerances and must be caught by ``compare-vref-outside``.
   * - 38
     - The sizer's stacks hid the cascode of the wide-swing reference.
     - A branch was cut only at follower sources, so MRC sat in one stack with MPR from VDD to NR, while its own room is the gap between NG, the gate of MR, and NR. The sizer passed at every corner, and the reader found MRC at 43.7 mV of margin at ff_bcs_bcs_3v6_125.
     - high
     - A branch is also cut at every net that is the gate of a device that carries current, placed by that device's VGS from its source. A stack of drops alone is not checked for room, and a node placed by a gate is compared hand against simulated as a follower's source is. The cascodes then run at about half the sinks' inversion level, because at the same level MRC lacked 6.7 mV at ff and 125 C.
     - ``make size-check`` on the distributor in every CI run, and ``make margins`` over bgr_top at all 271 corners. Tests ``dist-hand-stacks``, ``dist-segments``, ``stack-gate-node-edges``, ``stack-drop-node`` and ``stack-drops-room``.
   * - 39
     - A start-up kick on the follower's gate stops the op of bgr_top from converging.
     - With MSK from VDD to OUT, gmin and source stepping both failed at tt_wcs_wcs_3v0_125 and ngspice fell back on a transient op, while the core and the distributor each converged alone. A nodeset on VS, or MSK taken out, let it converge.
     - high
     - MSK feeds NG, the gate of the sinks and the amplifier's tail, so that it biases the amplifier instead of fighting it.
     - ``make margins`` over bgr_top at both rails, where every one of the 271 corners converges. Tests ``dist-startup-tt_typ_typ_3v3_27`` and ``dist-startup-ss_wcs_wcs_3v0_m40`` (every output within 1 % of its op value after power-up), and ``dist-startup-dead`` with the planted ``dead_dist`` patch.
   * - 40
     - The output mirror's ratio fails when its devices are drawn as single fingers.
     - In a first-cut deck the reference at 35/2 um and the outputs at 70/2 um, each one finger, gave 9.62 uA for 2 x 4.97 uA at tt, 3.1 % low, with the drains at equal voltage.
     - medium
     - Every MOS device is drawn in fingers of at most 5 um, so the sinks share a finger width, and the sink group's density is checked within 5 % at every corner.
     - The density check of ``gangmargin size`` (sink group within 1.85 % over the tool's set, ``doc/reports/dist_size.md``), the dist bench and test ``dist-hand`` (each output within 1 % of 2 VREF / RSET).
   * - 41
     - Short sinks and cascodes fail the area-scaling rule.
     - At 2 um the sinks moved VGS by 19 mV at four times their area, and the cascodes at 1 um by 27 mV, against a limit of 10 mV.
     - medium
     - The sinks are drawn at 5 um (9.6 mV at worst). The cascodes hold no matched group, because a cascode's VGS only moves the drain of its sink.
     - The area-scaling check of ``make size-check`` on the distributor.
   * - 42
     - A first Newton run from zero runs bgr_top into NaN, and ngspice then aborts instead of stepping.
     - The transient's own operating point at 0 V of supply, with the consumers' rail at 1.2 V, ran the HBT model into NaN at ss_cold, so 2 of 12 startup runs had no figure. The reader's op of bgr_top with the consumers on a 1.08 V rail did the same at sf_wcs_wcs_3v6_125.
     - medium
     - The startup deck and the reader's op decks set ``noopiter``, which goes straight to gmin stepping.
     - The startup bench at every signoff corner and both ramps (item startup/schematic), and ``make margins`` over bgr_top at both rails, where every one of the 271 corners converges.
   * - 43
     - The unity-gain hand estimate of the distributor's loop is 30 % high.
     - gm of MI2 over 2 pi times the capacitance on OUT gives 16.6 MHz at tt, against 13.7 MHz for the part of the simulated curve that falls at one pole.
     - low
     - The estimate takes the follower's gain gm / (gm + gmb + gds + 1/R), 0.77 at tt, which gives 12.85 MHz.
     - Test ``dist-loop-tt``.
   * - 44
     - Wiring adds unequal shares to the resistors of the laid-out array.
     - Extracted by Magic with wire resistance, R1 is 1.08 % above its schematic value at tt, RC 0.97 %, R2 0.65 %, R3A 0.69 % and R3B 0.21 %, so R2/R1 falls 0.43 % and R3A/R3B rises 0.48 %. Vias of 9 ohm each and the Metal3 trunks to the port labels add 154.8 ohm to R1's four units, 38.7 ohm a unit against 14.7 ohm for R3B.
     - medium
     - The trunks are drawn 0.6 um wide, and each resistor's share is measured and reported. By the plan's 7.5 ppm/C for each percent of R2, the shift is about 3 ppm/C of box TC and -1.7 mV of VREF, which the tc and vref rows judge on the extracted core.
     - Tests ``res_layout-r1-extracted`` (R1 against its units by hand) and ``res_layout-wiring`` (every resistor above its schematic value by less than 3 %), and ``doc/reports/res_array.md``. The rows on the extracted core wait for bgr_core's layout (``bgr:spec:tc``, ``bgr:spec:vref``).
   * - 45
     - The op of bgr_top at one corner converges only with the core's devices in one netlist order.
     - With the devices of bgr_core in the order of the redrawn schematic, where each branch's mirror device and cascode come together and the arrays follow the mirror row, ``gangmargin margins`` on bgr_top with the 1.08 V rail converges at 270 of the 271 corners. At tt_bcs_wcs_3v6_125 gmin and source stepping fail and the transient op stops with "Timestep too small" at Q1. The same deck with the earlier order converges. Netlist and deck order change nothing in the circuit, so the op at that corner sits close to the edge of what ngspice solves from its default start.
     - medium
     - Every op deck of the tool and every bench deck starts from a nodeset of the hand voltages that the sizer writes into the sizes file, each net from the rail that it follows. The drawing writer then lists the devices in the order drawn, and the earlier order is no longer held.
     - ``make shuffles`` runs bgr_top in its drawn order and in the shuffles of seeds 1 to 5 at all 271 corners on both ends of the rail, outside CI, and every run converges at its first attempt (``doc/reports/shuffles.md``, from ``make shuffles`` at c330812). Test ``order-block`` (``tests/order.test``) runs the same orders in CI at the eleven corners that took longest there and at tt_bcs_wcs_3v6_125, on both rails, and holds every margin within 0.1 mV of the drawn order's. Test ``drawing-same-devices`` holds the devices.

   * - 46
     - klayout-pex deletes CC.
     - kpex 0.6.12 leaves ``--blackbox`` false by default and treats cap_cmim as a metal capacitor, so the device is deleted and only its plate capacitance is kept. bgr_core then has no cap_cmim, fails the same-devices comparison and signoff's ``extracted`` match, and CC no longer follows cornerCAP (read from kpex's help and source).
     - high
     - ``make kpex`` passes ``--blackbox true``, and a test holds bgr_core's klayout-pex netlist to one 40 x 40 um cap_cmim and no parallel copy of its plate capacitance.
     - Not yet. klayout-pex is not set up (``flow:klayout_pex``).
   * - 47
     - klayout-pex names inner nets ``$N``.
     - kpex writes through KLayout's netlist writer, which names an unlabelled net ``$N``, and only ports are labelled, so PB, PC, NB, TAIL and the start-up nets lose their names. The per-net comparison cannot pair them, the reader matches no M1 to M15, the start-up switches lose their exemption, and the stability bench cannot find PB. A bare ``$5`` is also read by ngspice as a comment.
     - high
     - Every net is renamed from the kit LVS cross-reference of the same GDS, and an unpaired net fails the step.
     - Not yet (``flow:klayout_pex``, ``flow:klayout_lvs``).
   * - 48
     - Dummies on two nets fail the kit LVS.
     - The kit deck drops only layout devices with every terminal on one net. A dummy with its gate on the other rail, or one sharing a diffusion with a working finger, survives, while the schematic holds no dummies, so the kit LVS of every MOS group reports extra devices.
     - high
     - Every MOS dummy stands on its own diffusion with drain, gate, source and body on its row's rail. The row generator fails on a dummy that spans two nets, and the reader recognises a dummy by every terminal on one rail.
     - Not yet. No MOS group is laid out (``cell:bgr_core``).
   * - 49
     - A klayout-pex that cannot run would pass.
     - kpex needs its own Python 3.12 venv. If the install fails, or kpex crashes or hangs, every cell would fall back to Magic and CI would pass, with the extractor changing between landings unseen.
     - medium
     - Each cell's extractor is committed. ``make kpex`` fails on a missing tool, a crash, a time-out, an unpaired net, or a committed klayout-pex cell that no longer passes, and prints each Magic cell that would now pass.
     - Not yet (``flow:klayout_pex``).
   * - 50
     - Fault copies would simulate the clean extracted netlist.
     - A fault build that rewrites only schematics, netlists and layouts leaves the copy's klayout-pex netlist clean, so shift_resistor would read about 1.185 V and be missed, or the row could not run because the netlist no longer matches.
     - high
     - A fault whose patch changes a layout rebuilds it, runs the kit LVS, and extracts a klayout-pex cell again, and the two-core CI time is measured with these runs.
     - Not yet. The design faults are not planted (``fault:tail_triode``, ``fault:shift_resistor``, ``fault:lift_short``).
   * - 51
     - shift_resistor and lift_short cannot be built at the counts first planned.
     - The res_array generator allows one resistor with an odd unit count, and R2 is 33 units. R1 at 5 units stops the build with "R1 and R2 have odd unit counts (5, 33)", and RC at 7 with "RC and R2", and signoff counts a failed build as no catch.
     - high
     - Even counts: R1 as 6 units gives VREF 1.0175 V at tt, and RC as 6 units leaves M4 at -103.9 mV at ss_hot_bcs. A generator test draws every fault's counts, and the faults are planted before the core's layout.
     - Not yet (``fault:shift_resistor``, ``fault:lift_short``).
   * - 52
     - Nothing can read an extracted bgr_top by net name.
     - signoff writes a flat netlist in which xcore.nb becomes xcore_nb, while the topology and the reader's keys say xcore.nb, and the reader strips only the ``__`` pieces. No device with an inner net matches, so the margin row fails without a fault, and klayout-pex spells the same nets a third way (CORE.PB).
     - high
     - One map in the tool from a schematic path to each extractor's spelling, used for the reader's keys, the started window, nodesets and the kpex pairing, tested on a two-level flat netlist and on the netlist that ``signoff extract`` writes.
     - Not yet. The nodeset and the saved nets name schematic paths, and a run fails where the netlist lacks one (row 53), so an extracted bgr_top stops before its first run rather than solving from zero (``cell:bgr_top``).
   * - 53
     - The device-order test would pass while the nodeset silently drops out.
     - The nodeset names schematic nodes (xdut.xcore.pb), which an extracted netlist spells otherwise, and ngspice 45 then warns "Nodeset on non-existent node" and solves from zero. The reader failed only on lines that begin "error", "simulation(s) aborted" or "transient op started".
     - medium
     - A run fails on any nodeset or saved node that the netlist lacks. The order test runs on the schematic now, and on the extracted netlist as soon as one exists, in the extractor's order and in seeded shuffles of it.
     - The reader checks every nodeset and saved net against the flattened netlist before any run and fails a run whose log holds ngspice's nodeset warning (tests ``nodeset-net-not-in-netlist``, ``saved-net-not-in-netlist``, ``nodeset-log`` and ``name-pins-missing-net``). Every bench deck ends its control block with a ``let`` of every nodeset node, which voids a run without one, and signoff also stops such a deck at the nodeset card (a copy of the op deck with PB renamed, run by ``signoff sim signoff/bgr.toml op --schematic --corner tt``). The order test runs on the schematic (``order-block``). No extracted bgr_top exists yet, so the order test on an extracted netlist waits for its layout (``cell:bgr_top``).
   * - 54
     - The two-core budget cannot close as planned.
     - Dropping all duplicated runs saves at most about 784 s, and an order test at every corner would add 540 to 810 s back. tail_triode is two entries, so four fault copies rebuild the layouts and extract the block.
     - high
     - The order test runs at a fixed list of 12 corners in CI and at all 271 outside CI. Four rebuilding entries are counted, and one complete fault copy is timed on two cores at the core's layout.
     - CI_BUDGET
   * - 55
     - The resistor array's wiring never reaches a row.
     - Every row bench simulates bgr_top's own flat extraction, and a cell's ``parasitics`` defaults to "c", so the "rc" of res_array applies only to res_array's own netlist. The row netlist holds R1 at 10,967.6 ohm against 11,086.5 ohm with its wiring, and loses R2/R1 -0.43 % and R3A/R3B +0.48 %, about -1.7 mV of VREF and 3 ppm/C.
     - medium
     - ``parasitics = "rc"`` on bgr_core and bgr_top, and a cell whose rows depend on wiring resistance is signed off on Magic's rc extraction unless klayout-pex carries resistance.
     - Not yet. bgr_core and bgr_top have no layout (``cell:bgr_core``, ``cell:bgr_top``).
   * - 56
     - One attempt at the op does not converge in every device order, and a nodeset on every net that the hand formulas place hinders it.
     - bgr_top in its drawn order and in the shuffles of seeds 1, 2 and 3 at all 271 corners on both rails, 1084 runs each time. With a nodeset on every placed net, the rails as a DC sweep and ngspice's default dynamic gmin stepping, four runs found no DC solution (seed 1 at ss_typ_typ_3v0_m40, seed 2 at tt_typ_bcs_3v6_m40, seed 3 at ff_typ_wcs_3v6_125 and sf_typ_typ_3v6_125). With ``gminfactor=3`` one other run failed (seed 3 at ss_wcs_wcs_3v6_27), and no run failed with both. With one op for each rail and a second attempt at ``gminfactor=3``, that nodeset needed the second attempt at seed 1, ff_typ_wcs_3v6_125, and no nodeset at the drawn tt_bcs_wcs_3v6_125. A failed run spent over 100 s in source stepping and the transient op. The nets that junctions and resistors place from ground move by up to 0.2 V with temperature, and at tt_wcs_bcs_3v0_m40 a nodeset held there made the run take 34.9 s against 2.7 s without one (one core).
     - medium
     - The nodeset holds only the nets that follow the supply. The reader's op takes dynamic gmin stepping three times finer than ngspice's default (``gminfactor=3``), which also took the cold corners from 10 to 16 s down to 2 to 3.5 s, runs a corner whose op finds no DC solution once more with the default steps, names it in its report, and leaves out the transient op. A bench deck gets the nodeset but no second attempt, because signoff voids a run on any ngspice error, so a first attempt that fails inside the deck would void the run anyway.
     - ``make shuffles`` at c330812: all 1626 runs of the drawn order and five shuffles converge at their first attempt, each shuffle's margins within 0.0032 mV of the drawn order's (``doc/reports/shuffles.md``). Tests ``second-attempt``, ``second-attempt-fails``, ``second-attempt-other-failure`` and ``no-solution-log`` hold the second attempt, and ``order-block`` the twelve corners in CI. A bench deck has no second attempt, which is a limit of the benches and not covered.
   * - 57
     - The tool's runs started one after another behind a long run.
     - The runner started each ngspice run through a shell that handed the pipe to ngspice with ``exec``. ngspice's output goes to files, so the pipe ended at once, and closing it waited for that run to finish while no other run started. In a run of ``gangmargin order`` over all 271 corners, a failing run of over 100 s at seed 2, tt_typ_bcs_3v6_m40 left one run going where four were allowed.
     - medium
     - The shell stays ngspice's parent, so the pipe ends when the run does.
     - Test ``runs-beside-long`` (``tests/oppoint.test``): with two runs at a time, four short runs end while one long run goes on. A copy with ``exec`` put back ends one of them.
   * - 58
     - The start-up transient grew slow in the drawn device order.
     - ngspice's default Sparse solver keeps the pivots of the first factorisation, and with the devices in the order in which they are drawn its fill-in made the 1 us ramp at ss_hot take 349 s against 28 s with KLU (one core). In the two-core CI run at 702971a the spec part of signoff took 447 s, against 259 s at ffa031c before the order changed.
     - low
     - The startup deck runs its ``.op`` on Sparse and switches to KLU (``option klu``) for the transient alone.
     - ``signoff sim signoff/bgr.toml startup --schematic`` gives the same start-up time at all 12 runs with either solver (1.058 to 1.353 us for the 1 us ramp, 0 for the 1 ms ramp), and tests ``startup-healthy`` and ``startup-no-switches`` (``tests/benches.test``, ss_cold) still see the core start, and the core without its start-up circuit stay dead, with KLU.
