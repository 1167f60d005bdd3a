v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING AND BIAS} -40 140 0 0 0.3 0.3 {}
T {50 fF: 90% of the tank swing reaches the pair, ~6 fF seen by the tank} 240 310 0 0 0.15 0.15 {}
T {matches C1} 520 310 0 0 0.15 0.15 {}
T {~19 kohm: corner 170 MHz with C1, far below 3.9 GHz} 800 310 0 0 0.15 0.15 {}
T {matches R1} 1080 310 0 0 0.15 0.15 {}
T {divider top, ~25 kohm: VB = 3/4 VDD leaves the tail 0.3 V} 1360 310 0 0 0.15 0.15 {}
T {divider bottom, two in series: VB = 3/4 VDD} 1640 310 0 0 0.15 0.15 {}
T {second half of the divider bottom} 1920 310 0 0 0.15 0.15 {}
T {200 fF: holds VB against the pair gate kick} 2200 310 0 0 0.15 0.15 {}
T {CML ISOLATION STAGE} -40 400 0 0 0.3 0.3 {}
T {W/L 4/0.5 x2: diode for IB 100 uA, 0.2 V overdrive, long L for the mirror} 240 570 0 0 0.15 0.15 {}
T {W/L 4/0.5 x20: tail 1 mA, ratio 10 to M1} 520 570 0 0 0.15 0.15 {}
T {W/L 8/0.15: switches 0.9 mA at 0.4 V differential, leaves the tail 0.25 V} 800 570 0 0 0.15 0.15 {}
T {matches M3} 1080 570 0 0 0.15 0.15 {}
T {~1.1 kohm load: 1 V swing at 0.9 mA drives the first inverter hard at ss} 1360 570 0 0 0.15 0.15 {}
T {matches R6} 1640 570 0 0 0.15 0.15 {}
T {SELF-BIASED CONVERTERS} -40 660 0 0 0.3 0.3 {}
T {100 fF: passes most of the CML swing, centres it on the inverter trip point} 240 830 0 0 0.15 0.15 {}
T {matches C4} 520 830 0 0 0.15 0.15 {}
T {~38 kohm: biases the inverter at its own trip point} 800 830 0 0 0.15 0.15 {}
T {matches R8} 1080 830 0 0 0.15 0.15 {}
T {LVT W 2.5: first inverter; LVT NMOS in every inverter keeps 4 GHz edges at ss and -40 C} 1360 830 0 0 0.15 0.15 {}
T {W 7.5: 3:1 against the LVT NMOS puts the trip point near VDD/2} 1640 830 0 0 0.15 0.15 {}
T {matches M5, loads both CML outputs alike} 1920 830 0 0 0.15 0.15 {}
T {matches M6} 2200 830 0 0 0.15 0.15 {}
T {OUTPUT CHAIN} -40 920 0 0 0.3 0.3 {}
T {W 5: taper 2} 240 1090 0 0 0.15 0.15 {}
T {W 15: 3:1 for equal edges} 520 1090 0 0 0.15 0.15 {}
T {dummy load, matches M9} 800 1090 0 0 0.15 0.15 {}
T {dummy load, matches M10} 1080 1090 0 0 0.15 0.15 {}
T {W 12: taper 2.4} 1360 1090 0 0 0.15 0.15 {}
T {W 36} 1640 1090 0 0 0.15 0.15 {}
T {W 30: taper 2.5} 1920 1090 0 0 0.15 0.15 {}
T {W 90} 2200 1090 0 0 0.15 0.15 {}
T {DUTY CORRECTION} -40 1180 0 0 0.3 0.3 {}
T {~47 kohm: with C7, 7 MHz average of OUT} 240 1350 0 0 0.15 0.15 {}
T {~0.5 pF: ripple of the average under 3 mV} 520 1350 0 0 0.15 0.15 {}
T {~75 kohm: VDD/2 reference, 12 uA} 800 1350 0 0 0.15 0.15 {}
T {matches R12} 1080 1350 0 0 0.15 0.15 {}
T {200 fF: holds REF against supply ripple} 1360 1350 0 0 0.15 0.15 {}
T {W/L 0.6/0.5: small tail from IB bounds the correction to about 60 mV at AP} 1640 1350 0 0 0.15 0.15 {}
T {W/L 2/0.5: transconductor, sinks from AP when OUT is high too long} 1920 1350 0 0 0.15 0.15 {}
T {matches M22} 2200 1350 0 0 0.15 0.15 {}
T {W/L 2/0.5: mirror load, diode on the reference side} 2480 1350 0 0 0.15 0.15 {}
T {matches M24, returns the reference current into AP} 2760 1350 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 1440 0 0 0.3 0.3 {}
T {wire load estimate, ~50 um} 240 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~50 um} 520 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~30 um} 800 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~150 um} 1080 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 290 0 1 {name=l2 sig_type=std_logic lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 260 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 580 290 0 1 {name=l4 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po.sym} 860 260 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 230 0 1 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 860 290 0 1 {name=l6 sig_type=std_logic lab=VB}
C {lab_pin.sym} 840 260 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 260 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 230 0 1 {name=l8 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1140 290 0 1 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1120 260 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 260 0 0 {name=R3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 290 0 1 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1400 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 260 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 230 0 1 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1700 290 0 1 {name=l15 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1680 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 260 0 0 {name=R5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 230 0 1 {name=l17 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1980 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 260 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 260 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2260 290 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M1 L=0.5 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 520 0 0 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 550 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=M2 L=0.5 W=4 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 560 520 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 600 550 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 520 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 520 0 0 {name=M3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l30 sig_type=std_logic lab=OP}
C {lab_pin.sym} 840 520 0 0 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 880 550 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 520 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 490 0 1 {name=l34 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1120 520 0 0 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1160 550 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1160 520 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 520 0 0 {name=R6 W=1.41 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 490 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 550 0 1 {name=l39 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1400 520 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 520 0 0 {name=R7 W=1.41 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 550 0 1 {name=l42 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1680 520 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 0 0 {name=C4 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 1 {name=l44 sig_type=std_logic lab=ON}
C {lab_pin.sym} 300 810 0 1 {name=l45 sig_type=std_logic lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 780 0 0 {name=C5 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 750 0 1 {name=l46 sig_type=std_logic lab=OP}
C {lab_pin.sym} 580 810 0 1 {name=l47 sig_type=std_logic lab=AN}
C {sky130_fd_pr/res_high_po.sym} 860 780 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 750 0 1 {name=l48 sig_type=std_logic lab=BP}
C {lab_pin.sym} 860 810 0 1 {name=l49 sig_type=std_logic lab=AP}
C {lab_pin.sym} 840 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 780 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 750 0 1 {name=l51 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1140 810 0 1 {name=l52 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1120 780 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 780 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l54 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1400 780 0 0 {name=l55 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1440 810 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 780 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=M6 L=0.15 W=7.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l58 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1680 780 0 0 {name=l59 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1720 750 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 780 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 780 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 750 0 1 {name=l62 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1960 780 0 0 {name=l63 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2000 810 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 780 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 780 0 0 {name=M8 L=0.15 W=7.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 810 0 1 {name=l66 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2240 780 0 0 {name=l67 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2280 750 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 780 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 0 {name=M9 L=0.15 W=5.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l70 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 1040 0 0 {name=l71 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1070 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1040 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 1040 0 0 {name=M10 L=0.15 W=15.0 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l74 sig_type=std_logic lab=D1}
C {lab_pin.sym} 560 1040 0 0 {name=l75 sig_type=std_logic lab=BP}
C {lab_pin.sym} 600 1010 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1040 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1040 0 0 {name=M11 L=0.15 W=5.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1010 0 1 {name=l78 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 840 1040 0 0 {name=l79 sig_type=std_logic lab=BN}
C {lab_pin.sym} 880 1070 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1040 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1040 0 0 {name=M12 L=0.15 W=15.0 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 1 {name=l82 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 1120 1040 0 0 {name=l83 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1160 1010 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 1040 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1040 0 0 {name=M13 L=0.15 W=12.0 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 1 {name=l86 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1400 1040 0 0 {name=l87 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1440 1070 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1040 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=M14 L=0.15 W=36.0 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l90 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1680 1040 0 0 {name=l91 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1720 1010 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1040 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1040 0 0 {name=M15 L=0.15 W=30.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1960 1040 0 0 {name=l95 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2000 1070 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 1040 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1040 0 0 {name=M16 L=0.15 W=90.0 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1070 0 1 {name=l98 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2240 1040 0 0 {name=l99 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2280 1010 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1040 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1270 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 1330 0 1 {name=l103 sig_type=std_logic lab=LF}
C {lab_pin.sym} 280 1300 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1300 0 0 {name=C7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 1270 0 1 {name=l105 sig_type=std_logic lab=LF}
C {lab_pin.sym} 580 1330 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 1300 0 0 {name=R12 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 1270 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1330 0 1 {name=l108 sig_type=std_logic lab=REF}
C {lab_pin.sym} 840 1300 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 1300 0 0 {name=R13 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1270 0 1 {name=l110 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1140 1330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1300 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l113 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1420 1330 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=M21 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l115 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1680 1300 0 0 {name=l116 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1720 1330 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1300 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 1 {name=l119 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1960 1300 0 0 {name=l120 sig_type=std_logic lab=LF}
C {lab_pin.sym} 2000 1330 0 1 {name=l121 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2000 1300 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1300 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1270 0 1 {name=l123 sig_type=std_logic lab=DR}
C {lab_pin.sym} 2240 1300 0 0 {name=l124 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2280 1330 0 1 {name=l125 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2280 1300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1300 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1330 0 1 {name=l127 sig_type=std_logic lab=DR}
C {lab_pin.sym} 2520 1300 0 0 {name=l128 sig_type=std_logic lab=DR}
C {lab_pin.sym} 2560 1270 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 1300 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1300 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1330 0 1 {name=l131 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2800 1300 0 0 {name=l132 sig_type=std_logic lab=DR}
C {lab_pin.sym} 2840 1270 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 1300 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {capa.sym} 300 1560 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1530 0 1 {name=l135 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 1590 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 580 1560 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 580 1530 0 1 {name=l137 sig_type=std_logic lab=INN}
C {lab_pin.sym} 580 1590 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 860 1560 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 860 1530 0 1 {name=l139 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 1590 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1560 0 0 {name=CW4 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 1530 0 1 {name=l141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1140 1590 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p6 lab=IB}
