v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_top, bandgap with bias distributor: drawn by hand
W, L and ng of its cells come from design/sizes.tcl and design/bias_dist.sizes.tcl,
which gangmargin size writes} -680 -380 0 0 0.4 0.4 {}
C {devices/iopin.sym} -680 -200 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -540 200 2 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -60 60 0 0 {name=p_VREF lab=VREF}
T {Bandgap core} -560 -280 0 0 0.4 0.4 {}
C {bgr_core.sym} -400 0 0 0 {name=xcore}
T {Bias distributor} 60 -280 0 0 0.4 0.4 {}
C {bias_dist.sym} 200 0 0 0 {name=xdist}
N -680 -200 -580 -200 {lab=VDD}
N -580 -200 60 -200 {lab=VDD}
N -580 -200 -580 -40 {lab=VDD}
N -580 -40 -500 -40 {lab=VDD}
N 60 -200 60 -140 {lab=VDD}
N 60 -140 100 -140 {lab=VDD}
N -300 0 -100 0 {lab=VREF}
N -100 0 100 0 {lab=VREF}
N -100 0 -100 60 {lab=VREF}
N -100 60 -60 60 {lab=VREF}
N -500 40 -540 40 {lab=VSS}
N -540 40 -540 200 {lab=VSS}
N 100 140 60 140 {lab=VSS}
N 60 140 60 200 {lab=VSS}
N 60 200 -540 200 {lab=VSS}
C {devices/iopin.sym} 360 -140 0 0 {name=p_IOUT0 lab=IOUT0}
N 300 -140 360 -140 {lab=IOUT0}
C {devices/iopin.sym} 360 -100 0 0 {name=p_IOUT1 lab=IOUT1}
N 300 -100 360 -100 {lab=IOUT1}
C {devices/iopin.sym} 360 -60 0 0 {name=p_IOUT2 lab=IOUT2}
N 300 -60 360 -60 {lab=IOUT2}
C {devices/iopin.sym} 360 -20 0 0 {name=p_IOUT3 lab=IOUT3}
N 300 -20 360 -20 {lab=IOUT3}
C {devices/iopin.sym} 360 20 0 0 {name=p_IOUT4 lab=IOUT4}
N 300 20 360 20 {lab=IOUT4}
C {devices/iopin.sym} 360 60 0 0 {name=p_IOUT5 lab=IOUT5}
N 300 60 360 60 {lab=IOUT5}
C {devices/iopin.sym} 360 100 0 0 {name=p_IOUT6 lab=IOUT6}
N 300 100 360 100 {lab=IOUT6}
C {devices/iopin.sym} 360 140 0 0 {name=p_IOUT7 lab=IOUT7}
N 300 140 360 140 {lab=IOUT7}
