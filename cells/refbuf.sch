v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=A}
T {MIM 10 x 10, about 200 fF:
far above the gate, takes any REF level} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 -240 0 0 {name=R1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -270 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} -120 -210 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} -140 -240 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {L 80, 90 kohm:
holds A at the trip point} -80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 230 -100 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 270 -130 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {W 1:
amplifier held at its trip point} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 230 100 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 270 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {W 0.5:
half the PMOS for a mid-rail trip point} 290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -70 0 0 {name=l14 sig_type=std_logic lab=C}
C {lab_pin.sym} 730 -100 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 770 -130 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {W 2, skewed:
trip above M1, so OUT idles high with no reference; fast on the rising path} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l18 sig_type=std_logic lab=C}
C {lab_pin.sym} 730 100 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 770 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {W 0.42:
weak side of the skew} 790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -70 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 1230 -100 0 0 {name=l23 sig_type=std_logic lab=C}
C {lab_pin.sym} 1270 -130 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {W 2:
taper of 2} 1290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 1230 100 0 0 {name=l27 sig_type=std_logic lab=C}
C {lab_pin.sym} 1270 130 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {W 1:
taper of 2} 1290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -100 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -70 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1730 -100 0 0 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} 1770 -130 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 -100 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {W 4:
drives the detector, div4 and 50 um of wire} 1790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 70 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1730 100 0 0 {name=l35 sig_type=std_logic lab=D}
C {lab_pin.sym} 1770 130 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 100 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {W 2:
as M7} 1790 140 0 0 0.2 0.2 {}
C {capa.sym} 2250 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2250 -30 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2250 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um} 2290 40 0 0 0.2 0.2 {}
C {iopin.sym} -800 -200 0 0 {name=p40 lab=VDD}
C {iopin.sym} -800 -160 0 0 {name=p41 lab=VSS}
C {ipin.sym} -800 -120 0 0 {name=p42 lab=IN}
C {opin.sym} -800 -80 0 0 {name=p43 lab=OUT}
