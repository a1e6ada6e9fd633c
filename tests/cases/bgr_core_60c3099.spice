* bgr_core as xschem/netlist.sh wrote it from xschem/bgr_core.sch at commit 60c3099, the drawing with labels on every pin
* Only the bgr_core subcircuit is kept; the array subcircuits that followed it come from design/sizes.tcl, not from the drawing
.subckt bgr_core VDD VSS VREF
*.PININFO VDD:B VSS:B VREF:B
XM1 N1 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM2 N2 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM3 N3 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM12 NB PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM1C A PC N1 VDD sg13_hv_pmos w=26.1u l=3u ng=6 m=1
XM2C B PC N2 VDD sg13_hv_pmos w=26.1u l=3u ng=6 m=1
XM3C VREF PC N3 VDD sg13_hv_pmos w=26.1u l=3u ng=6 m=1
XM14 PC PC VDD VDD sg13_hv_pmos w=1.4u l=10u ng=1 m=1
XM15 PC NB VSS VSS sg13_hv_nmos w=14.4u l=5u ng=3 m=1
XM7 PL PL VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM8 PB PL VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1
XM6 PL B TAIL VSS sg13_hv_nmos w=90.7u l=10u ng=19 m=1
XM5 PB A TAIL VSS sg13_hv_nmos w=90.7u l=10u ng=19 m=1
XM4 TAIL NB VSS VSS sg13_hv_nmos w=28.8u l=5u ng=6 m=1
XM13 NB NB VSS VSS sg13_hv_nmos w=28.8u l=5u ng=6 m=1
XCC PB VDD cap_cmim w=40u l=40u m=1
x1 A D2 E12 C3 B3 VSS hbt_array
x2 B D2 VREF C3 B3 E12 VSS res_array
XM11 SU VREF VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XM10 SU VREF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM9 PB SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
