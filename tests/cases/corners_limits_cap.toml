# Limits with a corner that differs from ss_wcs_wcs_3v0_m40 in its capacitor corner alone
kind = "analog"

[[corner]]
name = "ss_cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 3.0
temp = -40

[[corner]]
name = "ss_cold_cap"
process = "ss"
res = "wcs"
cap = "bcs"
hbt = "wcs"
vdd = 3.0
temp = -40

[[spec]]
name = "startup"
figure = "startup.t_start_us"
max = 50
at = {tramp = ["1u", "1m"]}
