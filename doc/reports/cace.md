# CACE datasheet of bgr_top

CACE ran the datasheet `cace/bgr_top.yaml` on the schematic of bgr_top at the signoff corners (tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_hot_bcs). The run was `make cace` at commit f17cb31, with CACE 2.13.0 from PyPI.
CACE took 145 s of wall time, and `signoff sim signoff/bgr.toml op tc psrr startup dist --schematic` took 122 s on the same corners, on 6 cores.

Each figure below is the one that CACE judged, in the unit of its row, with the least and greatest where a run gives several. A row with a statistic gives it over its samples at its corner, rounded as CACE's own summary rounds it, and a row with samples but no statistic gives the least and greatest of every sample.

## Figures

| Row | Limit | Unit | Sweep | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs | CACE |
|---|---|---|---|---|---|---|---|---|---|---|
| vref | 1.15 to 1.25 | V |  | 1.18488 |  |  |  |  |  | Pass |
| tc | at most 40 | ppm/C |  | 9.05 | 21.67 | 21.67 | 18.6 | 18.6 | 18.94 | Pass |
| psrr_10k | at most -60 | dB |  | -100.258 | -75.0198 | -68.7775 | -68.4153 | -65.1968 | -66.6841 | Pass |
| idd | at most 80 | uA |  | 45.7933 | 35.9081 | 49.1959 | 44.8635 | 60.4104 | 59.3953 | Pass |
| startup | at most 50 | us | tramp=1u | 1.314 | 1.353 | 1.069 | 1.329 | 1.087 | 1.058 | Pass |
| startup | at most 50 | us | tramp=1m | 0 | 0 | 0 | 0 | 0 | 0 | Pass |
| iout | 8 to 12 | uA | vdd12=1.08 | 9.97265 | 9.17461 | 8.97633 | 11.1029 | 10.8066 | 10.7758 | Pass |
| iout | 8 to 12 | uA | vdd12=1.32 | 9.97361 | 9.17589 | 8.97697 | 11.1044 | 10.8073 | 10.7766 | Pass |
| iout_mc | 8 to 12 | uA | 320 values of 40 samples | 9.71536 to 10.2307 |  |  |  |  |  | Pass |
| sigma_vref (stretch) | at most 0.006 | V | sigma of 40 | 0.008603 |  |  |  |  |  | Fail |
| psrr_1m (stretch) | at most -30 | dB |  | -31.0158 | -30.8175 | -30.6486 | -31.5342 | -31.2833 | -31.7003 | Pass |

## Against signoff

The same schematic at the same corners, with the tolerances of the bench description.

| Row | Where | CACE | signoff | Difference | Allowed | Verdict |
|---|---|---|---|---|---|---|
| vref | tt | 1.18488 | 1.18488 | 0 | 0.0005 | agrees |
| tc | tt | 9.05 | 9.05 | 0 | 0.5 | agrees |
| tc | ss_cold | 21.67 | 21.67 | 0 | 0.5 | agrees |
| tc | ss_hot | 21.67 | 21.67 | 0 | 0.5 | agrees |
| tc | ff_cold | 18.6 | 18.6 | 0 | 0.5 | agrees |
| tc | ff_hot | 18.6 | 18.6 | 0 | 0.5 | agrees |
| tc | ss_hot_bcs | 18.94 | 18.94 | 0 | 0.5 | agrees |
| psrr_10k | tt | -100.258 | -100.258 | -0.0001 | 0.5 | agrees |
| psrr_10k | ss_cold | -75.0198 | -75.0198 | -4e-5 | 0.5 | agrees |
| psrr_10k | ss_hot | -68.7775 | -68.7775 | -4e-5 | 0.5 | agrees |
| psrr_10k | ff_cold | -68.4153 | -68.4153 | 1e-5 | 0.5 | agrees |
| psrr_10k | ff_hot | -65.1968 | -65.1968 | 2e-5 | 0.5 | agrees |
| psrr_10k | ss_hot_bcs | -66.6841 | -66.6841 | -1e-5 | 0.5 | agrees |
| startup | tt tramp=1u | 1.314 | 1.314 | 0 | 0.0657 | agrees |
| startup | tt tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_cold tramp=1u | 1.353 | 1.353 | 0 | 0.06765 | agrees |
| startup | ss_cold tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_hot tramp=1u | 1.069 | 1.069 | 0 | 0.05345 | agrees |
| startup | ss_hot tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ff_cold tramp=1u | 1.329 | 1.329 | 0 | 0.06645 | agrees |
| startup | ff_cold tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ff_hot tramp=1u | 1.087 | 1.087 | 0 | 0.05435 | agrees |
| startup | ff_hot tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_hot_bcs tramp=1u | 1.058 | 1.058 | 0 | 0.0529 | agrees |
| startup | ss_hot_bcs tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| psrr_1m | tt | -31.0158 | -31.0158 | 3e-5 | 0.5 | agrees |
| psrr_1m | ss_cold | -30.8175 | -30.8175 | -3e-5 | 0.5 | agrees |
| psrr_1m | ss_hot | -30.6486 | -30.6486 | 1e-5 | 0.5 | agrees |
| psrr_1m | ff_cold | -31.5342 | -31.5342 | -3e-5 | 0.5 | agrees |
| psrr_1m | ff_hot | -31.2833 | -31.2833 | -4e-5 | 0.5 | agrees |
| psrr_1m | ss_hot_bcs | -31.7003 | -31.7003 | -1e-5 | 0.5 | agrees |
| iout | tt vdd12=1.08, least | 9.97265 | 9.97265 | 0 | 0.01 | agrees |
| iout | tt vdd12=1.08, greatest | 9.97265 | 9.97265 | 0 | 0.01 | agrees |
| iout | tt vdd12=1.32, least | 9.97361 | 9.97361 | 0 | 0.01 | agrees |
| iout | tt vdd12=1.32, greatest | 9.97361 | 9.97361 | 0 | 0.01 | agrees |
| iout | ss_cold vdd12=1.08, least | 9.17461 | 9.17461 | 0 | 0.01 | agrees |
| iout | ss_cold vdd12=1.08, greatest | 9.17461 | 9.17461 | 0 | 0.01 | agrees |
| iout | ss_cold vdd12=1.32, least | 9.17589 | 9.17589 | 0 | 0.01 | agrees |
| iout | ss_cold vdd12=1.32, greatest | 9.17589 | 9.17589 | 0 | 0.01 | agrees |
| iout | ss_hot vdd12=1.08, least | 8.97633 | 8.97633 | -1.77636e-15 | 0.01 | agrees |
| iout | ss_hot vdd12=1.08, greatest | 8.97633 | 8.97633 | -1.77636e-15 | 0.01 | agrees |
| iout | ss_hot vdd12=1.32, least | 8.97697 | 8.97697 | 1.77636e-15 | 0.01 | agrees |
| iout | ss_hot vdd12=1.32, greatest | 8.97697 | 8.97697 | 1.77636e-15 | 0.01 | agrees |
| iout | ff_cold vdd12=1.08, least | 11.1029 | 11.1029 | 0 | 0.01 | agrees |
| iout | ff_cold vdd12=1.08, greatest | 11.1029 | 11.1029 | 0 | 0.01 | agrees |
| iout | ff_cold vdd12=1.32, least | 11.1044 | 11.1044 | 0 | 0.01 | agrees |
| iout | ff_cold vdd12=1.32, greatest | 11.1044 | 11.1044 | 0 | 0.01 | agrees |
| iout | ff_hot vdd12=1.08, least | 10.8066 | 10.8066 | 0 | 0.01 | agrees |
| iout | ff_hot vdd12=1.08, greatest | 10.8066 | 10.8066 | 0 | 0.01 | agrees |
| iout | ff_hot vdd12=1.32, least | 10.8073 | 10.8073 | 1.77636e-15 | 0.01 | agrees |
| iout | ff_hot vdd12=1.32, greatest | 10.8073 | 10.8073 | 1.77636e-15 | 0.01 | agrees |
| iout | ss_hot_bcs vdd12=1.08, least | 10.7758 | 10.7758 | 0 | 0.01 | agrees |
| iout | ss_hot_bcs vdd12=1.08, greatest | 10.7758 | 10.7758 | 0 | 0.01 | agrees |
| iout | ss_hot_bcs vdd12=1.32, least | 10.7766 | 10.7766 | 0 | 0.01 | agrees |
| iout | ss_hot_bcs vdd12=1.32, greatest | 10.7766 | 10.7766 | 0 | 0.01 | agrees |

## Rows outside CACE

| Row | Figure | Limit | Unit | Reason |
|---|---|---|---|---|
| margin | margin.min_margin_mv | at least 50 | mV | Not a CACE testbench, but the op-point reader's own command, gangmargin margins, which reads every device of its cell at each corner |
| area | bgr_top.area_um2 | at most 40000 | um2 | Not a CACE testbench, but a layout figure of bgr_top, which signoff measures from its layout |
