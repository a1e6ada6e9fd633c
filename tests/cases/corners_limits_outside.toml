# Limits with one corner outside the tool corner set
kind = "analog"

[[corner]]
name = "sf_bcs_3v3"
process = "sf"
hbt = "typ"
res = "bcs"
cap = "typ"
vdd = 3.3
temp = 27

[[spec]]
name = "vref"
figure = "op.vref"
min = 1.15
corners = ["sf_bcs_3v3"]
