Design review
=============

This table carries every finding raised against the plan of the bgr block, in the project's words. The first ten come from the first review of the plan, which was made before any design work. The last row is a case from a second reading of the plan, which was run as a study here. The column "Covered by" names the test, run or signoff item that holds each fix. Where that does not exist yet, it says so, and the matching row of ``signoff/pending`` keeps it open.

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
     - Not yet. The vref and tc benches and the sizer's fit test are not built (pending rows ``bgr:spec:vref``, ``bgr:spec:tc``, ``gangmargin:sizer``).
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
     - Not yet. The startup bench is not built (``bgr:spec:startup``).
   * - 4
     - The start-up switches lose their exemption on the extracted netlist.
     - Magic writes one device per finger with drain and source in either order, and rc extraction splits nets into NET__n pieces. A conducting switch (VDS 3.6 mV, vdss 186 mV, margin -182 mV) then matches no switch and fails the margin row at every corner.
     - high
     - The reader matches each extracted device on model, gate net and the unordered drain-source pair, after stripping ``__n``. An unmatched device is not exempt.
     - Not yet. The reader and its swapped-switch and split-net cases come with the op-point reader (``gangmargin:reader``).
   * - 5
     - The amplifier tail binds at the hot corner, and the budget left out body effect.
     - The input pair's VGS is 63 to 75 mV higher with its source at the tail node, and M4's vdss rises 1.6 times from -40 to 125 C. A 20/2 pair on a 6/2 tail keeps 26 mV at ss_hot, and the crossing ss, hbt_bcs, res_bcs at 125 C keeps 26 mV with a 10/2 tail.
     - high
     - The budget uses bulk-referred VGS and sizes the tail at the hot corner. The crossing ss_hot_bcs is a signoff corner. The hand formulas use EKV with body effect inside the 15 % stack check.
     - Partly. ss_hot_bcs is a corner of the locked specification, so every signoff bench runs it. The margin row and the stack check are not built (``bgr:spec:margin``, ``gangmargin:sizer``).
   * - 6
     - CI time was budgeted for eight cores only.
     - signoff gives each fault copy cores divided by faults. On two cores, with half the work parallel, CI would take about 88 minutes against 60.
     - high
     - The target is under 30 minutes on eight cores. The wall time of .ci/run is measured on eight cores and once with ``taskset -c 0,1`` and written in the README. The start-up bench bounds its time step.
     - The README records both times for the hbt_array flow. No fault or start-up bench runs yet, so the two-core figure must be measured again when they land.
   * - 7
     - The mismatch budget missed its two largest terms.
     - Each npn13G2 instance has its own 10 % area sigma. Over 40 samples the bipolar term is 24 mV at 1:8:1 units and 9 mV at 8:64:8, the mirror term with the lift is 10.9 mV (10/5 um) or 5.9 mV (20/10 um), and the rppd term is 2.7 mV, 28.9 mV in all against the 6 mV stretch row.
     - medium
     - Each device has n units (n : 8n : n), chosen by the sizer against the sigma and area rows, with a sigma report term by term.
     - Partly. The hbt_array schematic writer and layout generator take any n (test ``layout-two-units`` builds n = 2). On the extracted array at n = 1, 300 mismatch samples give a dVBE sigma of 2.84 mV against 2.76 mV by hand (``make characterise``, report in ``doc/reports/hbt_array.md``), about 20 mV at VREF. The sigma report and the sigma_vref row are not built (``gangmargin:sizer``, ``stretch:sigma_vref``).
   * - 8
     - The distributor's current window and output compliance were too tight.
     - RSET alone spans 8.95 to 11.17 uA, and a VREF sigma of 2 % moves all eight outputs together. An output at 10/1 um has a vdss of 0.20 V at ss and 125 C, so compliance is 0.5 V, above the 0.46 V node of a 2/1 um consumer.
     - medium
     - The window is 8 to 12 uA at consumer rails of 1.08 and 1.32 V, with a 40-sample row. Each output keeps vdss at 0.2 V or less, and the consumer is fixed at 10/1 um so that its node stays at 0.6 V or more.
     - Not yet. The iout and iout_mc rows are in the locked specification, but bias_dist and the dist bench are not built (``bgr:spec:iout``, ``bgr:spec:iout_mc``).
   * - 9
     - VCE is not an output of the VBIC model.
     - ngspice's VBIC gives vbe, vbc, ic and ib but no vce, so a reader that asks for vce fails every run.
     - medium
     - VCE is computed as vbe - vbc.
     - Not yet. The name-pinning test comes with the op-point reader (``gangmargin:reader``).
   * - 10
     - A 3 x 3 hbt_array cannot hold Q1, Q2, Q3 and dummies.
     - 1 + 8 + 1 = 10 active units.
     - medium
     - The grid is 5 rows by 3n + 2 columns (5 x 5 for n = 1). Q1 sits in the centre, Q2 around it, and Q3 and the dummies on the outer ring, inside a contacted p+ guard ring.
     - signoff drc, lvs and pex of hbt_array in every CI run, the guard-ring rule (``rules/guard_ring.py``) with its tests, and tests ``netlist-units`` and ``layout-two-units``.
   * - 11
     - The margin and iout rows would be lost in the lock copy (not taken).
     - The finding expected the locked file to be overwritten or to fail the lock check.
     - none
     - Not taken, because the project copies the whole locked file, rows included, and the lock check compares it. The second point, that the tool's corner set holds every signoff corner, stands.
     - signoff lock in every CI run. The corner-set test comes with ``design/corners.tcl`` (``gangmargin:corners``).
   * - 12
     - Separate lift resistors multiply the mirror mismatch and use up the 6 mV sigma.
     - With RCA and RCB, a mirror mismatch d between branches A and B moves VREF by 3.15 V x d and an RCA/RCB mismatch by -2.73 V x dR/R (simulated, against 2.8 V and 2.45 V by hand), so 0.2 % of mirror mismatch costs 6.3 mV.
     - medium
     - The lift becomes one resistor RC of about 35 kohm from the joined emitters of Q1 and Q2 to VSS, carrying both branch currents, and the amplifier compares A and B. The mirror term falls to 0.41 V x d and the resistor term is gone, with the same input common mode from -40 to 125 C. hbt_array brings the joined emitters out as port E12. The planted resistor fault moves from RCB to R1.
     - The lift study (``design/studies/lift/run_lift.sh``, report in ``doc/reports/lift_mismatch.md``). bgr_core is not built yet, and its pending row carries the rule (``cell:bgr_core``).
