v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l1 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1:
data PMOS, in series with M2} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W 1:
samples while CLK is low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.5:
data NMOS} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -240 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -210 0 0 {name=l13 sig_type=std_logic lab=S4}
C {lab_pin.sym} 600 -240 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 -270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 1:
precharges S4 while CLK is low} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l17 sig_type=std_logic lab=S4}
C {lab_pin.sym} 600 0 0 0 {name=l18 sig_type=std_logic lab=S2}
C {lab_pin.sym} 640 30 0 0 {name=l19 sig_type=std_logic lab=S5}
C {lab_pin.sym} 640 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W 1:
evaluates on the rising CLK edge} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 0 {name=l21 sig_type=std_logic lab=S5}
C {lab_pin.sym} 600 240 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 1:
as M5, in series} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -240 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -210 0 0 {name=l25 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1230 -240 0 0 {name=l26 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1270 -270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W 1:
output stage; toggles to 3.0 GHz at ss} 1290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l29 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1230 0 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1270 30 0 0 {name=l31 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1270 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W 1:
as M7, in series with M9} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 210 0 0 {name=l33 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1230 240 0 0 {name=l34 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1270 270 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 1:
as M8} 1290 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -100 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -70 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1860 -100 0 0 {name=l38 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1900 -130 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {W 2:
drives the next stage, or FB with div4, detector and wire} 1920 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1860 100 0 0 {name=l42 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1900 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W 1:
as M10} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -70 0 0 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2480 -100 0 0 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 -130 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W 0.84:
complement, light load only} 2540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2480 100 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 130 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {W 0.42:
as M12} 2540 140 0 0 0.2 0.2 {}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 -30 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3000 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {wire load estimate, ~20 um} 3040 40 0 0 0.2 0.2 {}
T {TOGGLE FLIP-FLOP, S3 FEEDS BACK AS DATA} 0 -480 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p55 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p56 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p57 lab=CLK}
C {opin.sym} -300 -80 0 0 {name=p58 lab=Q}
C {opin.sym} -300 -40 0 0 {name=p59 lab=QB}
