* switch_pair schematic
.subckt switch_pair G D S D2 VSS
XMS D G S VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMN D2 G S VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
