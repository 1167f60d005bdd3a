v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 230 -100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 270 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1:
least load on the TSPC output; the ff lock ratio read 491 ppm here, 502 at 2 um} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 230 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 270 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 0.5:
2:1 for equal edges} 290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -70 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 730 -100 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 770 -130 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W 8:
FB into refbuf, the prescaler and 100 um of wire
with about the edge of REF at the pad} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 730 100 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 770 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W 4:
as M3} 790 140 0 0 0.2 0.2 {}
T {FB LINE DRIVER} -440 -440 0 0 0.3 0.3 {}
C {iopin.sym} -800 -200 0 0 {name=p40 lab=VDD}
C {iopin.sym} -800 -160 0 0 {name=p41 lab=VSS}
C {ipin.sym} -800 -120 0 0 {name=p42 lab=IN}
C {opin.sym} -800 -80 0 0 {name=p43 lab=OUT}
