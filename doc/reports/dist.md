# bias_dist

The distributor holds its node VS at VREF with an NMOS-input amplifier and the follower MF, so RSET carries ISET = VREF / RSET. A PMOS mirror copies ISET into a wide-swing cascoded NMOS mirror, and each of the eight outputs sinks 2 ISET. This report gives the sizing, the hand checks of the current, the loop and the margins of the block, each from the run that its section names. All runs are on the schematic, at commit 9571229, f17cb31 or 78ec4ae, which differ only in the words of the reports.

## Sizing

`gangmargin size` sized the distributor from `design/bias_dist.spec.tcl` over the 271 corners of the tool's set with no miss (`make size-check` in `make reports` at f17cb31, 873 ngspice runs). The full report is `dist_size.md`.

The outputs are held at 0.5 V while the distributor is sized alone, below the node of the consumer on the 1.08 V rail at every corner (0.505 V at ss, -40 C and 12 uA). Each output's compliance is then the two stacks below its 0.5 V, the cascode MOCk from the output to NOk and the sink MOk from NOk to VSS.

| Figure | Value | Where |
|---|---|---|
| Least simulated spare over every checked stack | 18.7 mV | out0 NO0-VSS (the sink), ff_bcs_wcs_3v0_27 |
| Least hand spare at that corner | 10.1 mV | the same stack |
| Largest error of a branch's hand need | 5.5 % | reference, ff_wcs_bcs_3v0_125 |
| Largest error of a node that a follower or a gate places | 5.4 % | NR, ss_wcs_bcs_3v6_125 |
| Largest density spread of a matched group | 1.85 % | sink (MT against MR), ff_typ_wcs_3v6_m40 |
| CD | 12 x 12 um, 54.06 degrees at ff_bcs_bcs_3v6_m40 | least side with 50 degrees at the six signoff corners |

The spare is room less need, where a saturated device needs its VDSAT and 50 mV, so a spare of 18.7 mV is a margin of 68.7 mV. The stack between NG and NR holds MRC, whose gate sits at VCN and whose room is the gap between the gate of MR and its drain. An earlier form of the sizer cut branches only at followers' sources, summed MRC with MPR from VDD, and passed a design in which MRC kept only 43.7 mV at ff_bcs_bcs_3v6_125 (finding 38 of the design review).

## Current against VREF over RSET

Test `dist-rset-corners` of `tests/dist.test` runs bgr_top at each signoff corner with the eight consumers on a 1.2 V rail, beside one rppd unit of RSET that carries the voltage of one unit of the chain (CI run at 9571229). ISET by hand is VREF / RSET, with RSET the 87 units of that unit's resistance, and each output by hand is 2 VREF / RSET.

| Corner | VREF (V) | RSET (kohm) | ISET by hand (uA) | ISET, follower (uA) | IOUT0 (uA) | 2 VREF / RSET (uA) |
|---|---|---|---|---|---|---|
| tt | 1.18488 | 238.55 | 4.9670 | 4.9669 | 9.9732 | 9.9341 |
| ss_cold | 1.18832 | 259.73 | 4.5752 | 4.5711 | 9.1753 | 9.1505 |
| ss_hot | 1.19258 | 266.47 | 4.4755 | 4.4727 | 8.9767 | 8.9509 |
| ff_cold | 1.18015 | 213.68 | 5.5229 | 5.5263 | 11.1037 | 11.0458 |
| ff_hot | 1.17715 | 219.02 | 5.3745 | 5.3792 | 10.8070 | 10.7490 |
| ss_hot_bcs | 1.17705 | 219.02 | 5.3740 | 5.3699 | 10.7762 | 10.7481 |

ISET agrees with VREF / RSET within 0.1 %, and each output lies 0.34 % to 0.46 % above twice the follower's current. The rppd corners and the temperature together move RSET by -10.4 % (ff_cold) and +11.7 % (ss_hot) about tt, so the hand outputs run from 8.95 to 11.05 uA, inside the window of 8 to 12 uA with 0.95 uA to spare at both ends. The test fails where the hand ISET is taken with half or twice RSET, or an output is held to ISET itself (test `dist-rset-wrong`).

## Loop

The loop runs through the amplifier, the follower and RSET. `gangmargin stability -topology design/bias_dist.topology.tcl` breaks it at OUT, the gate of MF, and watches VS. The hand estimate of the unity-gain frequency is gm of MI2 times the follower's gain gm / (gm + gmb + gds + 1/R) over 2 pi times the capacitance on OUT. At tt, gm of MI2 is 27.6 uS, the follower's gain 0.77 (gm 55.2 uS, gmb 11.7 uS) and the capacitance 0.265 pF (CD 218 fF and the gate of MF 47 fF), which gives 12.85 MHz. The part of the simulated loop gain that falls at one pole, |T| f a decade below the crossing, gives 13.74 MHz, and the crossing itself lies at 10.90 MHz with 57.07 degrees, where the poles of VS and of the load mirror have begun to bend the curve (test `dist-loop-tt`).

A step of 100 nA into OUT must be taken by the amplifier, so VS moves by the step over gm of MI2, 100 nA / 27.6 uS = 3.62 mV. The step run at tt gives 3.61 mV. The phase margin and the step at each signoff corner are in `dist_stability.md` (`gangmargin stability -topology design/bias_dist.topology.tcl -cc "8 10 12 14 16 18 22 26 30"` at 78ec4ae), where the worst margin with CD of 12 um is 54.06 degrees at ff_cold and VS settles within 0.132 us at every corner.

## Start-up

The distributor's loop has a second state with no current, and its start-up feeds NG through MSK while the mirror carries none. Tests `dist-startup-tt_typ_typ_3v3_27` and `dist-startup-ss_wcs_wcs_3v0_m40` power bgr_top up from 0 V in 1 us with the consumers on a 1.2 V rail, and every output ends within 1 % of its op value. With MSK taken out by the planted patch `dead_dist`, every output stays under 1 uA (test `dist-startup-dead`). The start-up of VREF itself is the startup row's.

## Margins of bgr_top

`make margins` reads every device of the core and of the distributor at the 271 corners, with each output loaded by its consumer, a diode-connected 10/1 um sg13_lv_pmos, on a rail of 1.08 V and of 1.32 V (`make margins` at 78ec4ae). Every corner converges on both rails. The tables are `top_margins_1v08.md` and `top_margins_1v32.md`.

| Rail | Least margin | Device | Corner |
|---|---|---|---|
| 1.08 V | 67.87 mV | MR of bias_dist | ff_bcs_wcs_3v0_125 |
| 1.32 V | 67.87 mV | MR of bias_dist | ff_bcs_wcs_3v0_125 |

The least margin is the same on both rails, because the cascode bias sets the drains of MR and the sinks whatever the consumers' node, and only the cascodes see the rail. At the six signoff corners the margin row gives 76.92 mV at ss_hot, in MR (item margin/schematic of `signoff run signoff/bgr.toml` in the CI run at 9571229).
