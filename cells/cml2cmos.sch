v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=AP}
T {MIM 5 x 5, about 55 fF:
about 9 x the inverter gate} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 -240 0 0 {name=R1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -270 0 0 {name=l3 sig_type=std_logic lab=BP}
C {lab_pin.sym} -120 -210 0 0 {name=l4 sig_type=std_logic lab=AP}
C {lab_pin.sym} -140 -240 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {L 80, 90 kohm:
holds the input at the trip point} -80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l6 sig_type=std_logic lab=BP}
C {lab_pin.sym} 230 -100 0 0 {name=l7 sig_type=std_logic lab=AP}
C {lab_pin.sym} 270 -130 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {W 2:
gain stage at its trip point; W 1 failed at 2.6 GHz (ss)} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l10 sig_type=std_logic lab=BP}
C {lab_pin.sym} 230 100 0 0 {name=l11 sig_type=std_logic lab=AP}
C {lab_pin.sym} 270 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {W 1:
half the PMOS for a mid-rail trip point} 290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -70 0 0 {name=l14 sig_type=std_logic lab=CP}
C {lab_pin.sym} 730 -100 0 0 {name=l15 sig_type=std_logic lab=BP}
C {lab_pin.sym} 770 -130 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {W 2:
second stage, nearly rail to rail} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l18 sig_type=std_logic lab=CP}
C {lab_pin.sym} 730 100 0 0 {name=l19 sig_type=std_logic lab=BP}
C {lab_pin.sym} 770 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {W 1:
as the PMOS} 790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 640 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 610 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} -500 670 0 0 {name=l23 sig_type=std_logic lab=AN}
T {MIM 5 x 5, about 55 fF:
about 9 x the inverter gate} -460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 400 0 0 {name=R2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 370 0 0 {name=l24 sig_type=std_logic lab=BN}
C {lab_pin.sym} -120 430 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} -140 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {L 80, 90 kohm:
holds the input at the trip point} -80 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 540 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l27 sig_type=std_logic lab=BN}
C {lab_pin.sym} 230 540 0 0 {name=l28 sig_type=std_logic lab=AN}
C {lab_pin.sym} 270 510 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 540 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {W 2:
gain stage at its trip point; W 1 failed at 2.6 GHz (ss)} 290 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 740 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 710 0 0 {name=l31 sig_type=std_logic lab=BN}
C {lab_pin.sym} 230 740 0 0 {name=l32 sig_type=std_logic lab=AN}
C {lab_pin.sym} 270 770 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 740 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {W 1:
half the PMOS for a mid-rail trip point} 290 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 540 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l35 sig_type=std_logic lab=CN}
C {lab_pin.sym} 730 540 0 0 {name=l36 sig_type=std_logic lab=BN}
C {lab_pin.sym} 770 510 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 540 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {W 2:
second stage, nearly rail to rail} 790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 740 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 710 0 0 {name=l39 sig_type=std_logic lab=CN}
C {lab_pin.sym} 730 740 0 0 {name=l40 sig_type=std_logic lab=BN}
C {lab_pin.sym} 770 770 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 740 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {W 1:
as the PMOS} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -100 0 0 {name=M21 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -70 0 0 {name=l43 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1360 -100 0 0 {name=l44 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1400 -130 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -100 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {keeper 0.42/0.3:
weak, holds CN opposite CP} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=M22 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l47 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1360 100 0 0 {name=l48 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1400 130 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 100 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {keeper:
as M21} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 540 0 0 {name=M23 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l51 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1360 540 0 0 {name=l52 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1400 510 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 540 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {keeper:
holds CP opposite CN} 1420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 740 0 0 {name=M24 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 710 0 0 {name=l55 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1360 740 0 0 {name=l56 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1400 770 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 740 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {keeper:
as M23} 1420 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -100 0 0 {name=l60 sig_type=std_logic lab=CN}
C {lab_pin.sym} 2020 -130 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {W 2:
drives the TSPC clock, about 10 fF} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 100 0 0 {name=l64 sig_type=std_logic lab=CN}
C {lab_pin.sym} 2020 130 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {W 1:
as M25} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 sig_type=std_logic lab=SPARE}
C {lab_pin.sym} 1980 540 0 0 {name=l68 sig_type=std_logic lab=CP}
C {lab_pin.sym} 2020 510 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 540 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {dummy of M25:
equal load on CP and CN} 2040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 740 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 710 0 0 {name=l71 sig_type=std_logic lab=SPARE}
C {lab_pin.sym} 1980 740 0 0 {name=l72 sig_type=std_logic lab=CP}
C {lab_pin.sym} 2020 770 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 740 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {dummy of M26} 2040 780 0 0 0.2 0.2 {}
C {capa.sym} 2500 0 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -30 0 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2500 30 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire load estimate, ~30 um} 2540 40 0 0 0.2 0.2 {}
T {SELF-BIASED INVERTERS, ONE EACH SIDE} -500 -400 0 0 0.3 0.3 {}
T {KEEPERS AND DRIVER} 1375 -400 0 0 0.3 0.3 {}
C {iopin.sym} -800 -200 0 0 {name=p77 lab=VDD}
C {iopin.sym} -800 -160 0 0 {name=p78 lab=VSS}
C {ipin.sym} -800 -120 0 0 {name=p79 lab=INP}
C {ipin.sym} -800 -80 0 0 {name=p80 lab=INN}
C {opin.sym} -800 -40 0 0 {name=p81 lab=OUT}
