* one device of each kit kind that the reader prints
.subckt name_pins VDD VSS
XMHN HN HN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XRHN VDD HN VSS rppd w=0.5e-6 l=20.7e-6 m=1 b=0
XMHP HP HP VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XRHP HP VSS VSS rppd w=0.5e-6 l=20.7e-6 m=1 b=0
XMLN LN LN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XRLN VDD LN VSS rppd w=0.5e-6 l=20.7e-6 m=1 b=0
XMLP LP LP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XRLP LP VSS VSS rppd w=0.5e-6 l=20.7e-6 m=1 b=0
XQ1 Q Q VSS VSS npn13G2 Nx=1
XRQ VDD Q VSS rppd w=0.5e-6 l=20.7e-6 m=1 b=0
.ends
