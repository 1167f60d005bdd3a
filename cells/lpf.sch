v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R1
W=1.41
L=18.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l3 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {W/L 1.41/18.0: 4.4 kohm at tt, which puts f_c near 4 MHz with the pump's gain at lock; zero at 0.73 MHz with C1} 50 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=27 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 0 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {30x30 um x27: 49 pF at tt, large against VCTRL's load so that the margin holds 55 deg at ff} 50 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l8 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 250 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {11x11 um: 0.25 pF; with the 1.27 pF on VCTRL at lock, C1/C2 is 32 and the pole 25 MHz} 300 -20 0 0 0.16 0.16 {}
