# CACE datasheet of bgr_core

CACE ran the datasheet `cace/bgr_core.yaml` on the schematic of bgr_core at the signoff corners (tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_hot_bcs). The run was `make cace` at commit b027f09, with CACE 2.13.0 from PyPI.
CACE took 37 s of wall time, and `signoff sim signoff/bgr.toml op tc psrr startup --schematic` took 35 s on the same corners, on 8 cores.

Each figure below is the one that CACE judged, in the unit of its row. A row with samples gives the statistic over its samples at its corner, rounded as CACE's own summary rounds it.

## Figures

| Row | Limit | Unit | Sweep | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs | CACE |
|---|---|---|---|---|---|---|---|---|---|---|
| vref | 1.15 to 1.25 | V |  | 1.18488 |  |  |  |  |  | Pass |
| tc | at most 40 | ppm/C |  | 9.05 | 21.67 | 21.67 | 18.6 | 18.6 | 18.94 | Pass |
| psrr_10k | at most -60 | dB |  | -92.113 | -74.8863 | -68.7501 | -68.4119 | -65.1968 | -66.6746 | Pass |
| idd | at most 80 | uA |  | 28.5875 | 20.1191 | 33.7192 | 25.678 | 41.7408 | 40.8756 | Pass |
| startup | at most 50 | us | tramp=1u | 1.309 | 1.329 | 1.046 | 1.313 | 1.079 | 1.107 | Pass |
| startup | at most 50 | us | tramp=1m | 0 | 0 | 0 | 0 | 0 | 0 | Pass |
| sigma_vref (stretch) | at most 0.006 | V | sigma of 40 | 0.008603 |  |  |  |  |  | Fail |
| psrr_1m (stretch) | at most -30 | dB |  | -31.5486 | -31.4296 | -31.2443 | -32.0193 | -31.7515 | -32.2218 | Pass |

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
| psrr_10k | tt | -92.113 | -92.113 | -4e-5 | 0.5 | agrees |
| psrr_10k | ss_cold | -74.8863 | -74.8863 | 1e-5 | 0.5 | agrees |
| psrr_10k | ss_hot | -68.7501 | -68.7501 | -4e-5 | 0.5 | agrees |
| psrr_10k | ff_cold | -68.4119 | -68.4119 | -4e-5 | 0.5 | agrees |
| psrr_10k | ff_hot | -65.1968 | -65.1968 | 3e-5 | 0.5 | agrees |
| psrr_10k | ss_hot_bcs | -66.6746 | -66.6746 | 4e-5 | 0.5 | agrees |
| startup | tt tramp=1u | 1.309 | 1.309 | 0 | 0.06545 | agrees |
| startup | tt tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_cold tramp=1u | 1.329 | 1.329 | 0 | 0.06645 | agrees |
| startup | ss_cold tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_hot tramp=1u | 1.046 | 1.046 | 0 | 0.0523 | agrees |
| startup | ss_hot tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ff_cold tramp=1u | 1.313 | 1.313 | 0 | 0.06565 | agrees |
| startup | ff_cold tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ff_hot tramp=1u | 1.079 | 1.079 | 0 | 0.05395 | agrees |
| startup | ff_hot tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| startup | ss_hot_bcs tramp=1u | 1.107 | 1.107 | 0 | 0.05535 | agrees |
| startup | ss_hot_bcs tramp=1m | 0 | 0 | 0 | 0.01 | agrees |
| psrr_1m | tt | -31.5486 | -31.5486 | -4e-5 | 0.5 | agrees |
| psrr_1m | ss_cold | -31.4296 | -31.4296 | 1e-5 | 0.5 | agrees |
| psrr_1m | ss_hot | -31.2443 | -31.2443 | -2e-5 | 0.5 | agrees |
| psrr_1m | ff_cold | -32.0193 | -32.0193 | -4e-5 | 0.5 | agrees |
| psrr_1m | ff_hot | -31.7515 | -31.7515 | 1e-5 | 0.5 | agrees |
| psrr_1m | ss_hot_bcs | -32.2218 | -32.2218 | 0 | 0.5 | agrees |

## Rows outside CACE

| Row | Figure | Limit | Unit | Reason |
|---|---|---|---|---|
| margin | margin.min_margin_mv | at least 50 | mV | Not a CACE testbench, but the op-point reader's own command, gangmargin margins, which reads every device of the core at each corner |
| iout | dist.iout_ua | 8 to 12 | uA | No CACE testbench yet, because bias_dist has no schematic, so the dist bench is not built |
| iout_mc | dist.iout_ua | 8 to 12 | uA | No CACE testbench yet, because bias_dist has no schematic, so the dist bench is not built |
| area | bgr_top.area_um2 | at most 40000 | um2 | Not a CACE testbench, but a layout figure of bgr_top, which signoff measures from its layout |
