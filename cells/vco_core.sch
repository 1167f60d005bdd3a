v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=TP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=TN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=B3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=B1}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=B0}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=IB}
C {ipin.sym} -400 0 0 0 {name=p11 lab=VSL}
T {CROSS-COUPLED PAIR AND TAIL} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MPP L=0.35 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -470 0 1 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 -530 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L 96/0.35 lvt: puts the tank common mode near 1.1 V, L at the lvt minimum} 120 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -380 0 0 {name=MPN L=0.35 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -350 0 1 {name=l5 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 -410 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -380 0 0 {name=l7 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 -380 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {mirror of MPP} 120 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=MNP0 L=0.25 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -270 0 1 {name=l9 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 -210 0 1 {name=l10 sig_type=std_logic lab=S0}
C {lab_pin.sym} 40 -240 0 0 {name=l11 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 -240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 64/0.25 base leg: start-up gm about 3x the tank loss at 2.0 mA, L 0.25 for lower gds} 120 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -120 0 0 {name=MNN0 L=0.25 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 1 {name=l13 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 -90 0 1 {name=l14 sig_type=std_logic lab=S0}
C {lab_pin.sym} 40 -120 0 0 {name=l15 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {mirror of MNP0} 120 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 20 0 0 {name=MT0 L=0.5 W=3 nf=1 mult=320
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -10 0 1 {name=l17 sig_type=std_logic lab=S0}
C {lab_pin.sym} 80 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 20 0 0 {name=l19 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {320 units of 3/0.5: base tail 2.00 mA from IB, wide for a 0.25 V tail node} 120 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 160 0 0 {name=MB L=0.5 W=3 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 130 0 1 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 190 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 160 0 0 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {16 units of 3/0.5: diode for IB = 100 uA, 6.25 uA a unit} 120 140 0 0 0.15 0.15 {}
T {PAIR LEGS ON B[i]} 1000 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNP1 L=0.25 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l25 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -470 0 1 {name=l26 sig_type=std_logic lab=SL0}
C {lab_pin.sym} 980 -500 0 0 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W 3.2: pair leg 0, width follows its tail} 1060 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=MNN1 L=0.25 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l29 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 -350 0 1 {name=l30 sig_type=std_logic lab=SL0}
C {lab_pin.sym} 980 -380 0 0 {name=l31 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -380 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror of MNP1} 1060 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=MT1 L=0.5 W=3 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l33 sig_type=std_logic lab=SL0}
C {lab_pin.sym} 1020 -210 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -240 0 0 {name=l35 sig_type=std_logic lab=GL0}
C {lab_pin.sym} 1020 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {15 units: leg tail 94 uA} 1060 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MG0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 -70 0 1 {name=l38 sig_type=std_logic lab=GL0}
C {lab_pin.sym} 980 -100 0 0 {name=l39 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: passes the mirror gate when B0 = 1} 1060 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=MZ0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l41 sig_type=std_logic lab=GL0}
C {lab_pin.sym} 1020 50 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 20 0 0 {name=l43 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1020 20 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: holds the leg tail off when B0 = 0} 1060 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l45 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1020 130 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 160 0 0 {name=l47 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {inverter for B0: drives DC loads only} 1060 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l49 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1020 310 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 280 0 0 {name=l51 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {inverter for B0} 1060 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -500 0 0 {name=MNP2 L=0.25 W=6.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -530 0 1 {name=l53 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1660 -470 0 1 {name=l54 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1620 -500 0 0 {name=l55 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1660 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 6.4: pair leg 1, width follows its tail} 1700 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -380 0 0 {name=MNN2 L=0.25 W=6.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -410 0 1 {name=l57 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1660 -350 0 1 {name=l58 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1620 -380 0 0 {name=l59 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1660 -380 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {mirror of MNP2} 1700 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -240 0 0 {name=MT2 L=0.5 W=3 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -270 0 1 {name=l61 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1660 -210 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -240 0 0 {name=l63 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 1660 -240 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {30 units: leg tail 188 uA} 1700 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 1 {name=l65 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1660 -70 0 1 {name=l66 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 1620 -100 0 0 {name=l67 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1660 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: passes the mirror gate when B1 = 1} 1700 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 20 0 0 {name=MZ1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l69 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 1660 50 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 20 0 0 {name=l71 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1660 20 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: holds the leg tail off when B1 = 0} 1700 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 160 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 190 0 1 {name=l73 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1660 130 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 160 0 0 {name=l75 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1660 160 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {inverter for B1: drives DC loads only} 1700 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 280 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 250 0 1 {name=l77 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1660 310 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 280 0 0 {name=l79 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1660 280 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {inverter for B1} 1700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -500 0 0 {name=MNP3 L=0.25 W=12.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -530 0 1 {name=l81 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2300 -470 0 1 {name=l82 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 2260 -500 0 0 {name=l83 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2300 -500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {W 12.8: pair leg 2, width follows its tail} 2340 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -380 0 0 {name=MNN3 L=0.25 W=12.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -410 0 1 {name=l85 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2300 -350 0 1 {name=l86 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 2260 -380 0 0 {name=l87 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2300 -380 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {mirror of MNP3} 2340 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -240 0 0 {name=MT3 L=0.5 W=3 nf=1 mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 1 {name=l89 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 2300 -210 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -240 0 0 {name=l91 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 2300 -240 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {60 units: leg tail 375 uA} 2340 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -100 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 1 {name=l93 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2300 -70 0 1 {name=l94 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 2260 -100 0 0 {name=l95 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2300 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: passes the mirror gate when B2 = 1} 2340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 20 0 0 {name=MZ2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -10 0 1 {name=l97 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 2300 50 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 20 0 0 {name=l99 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 2300 20 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: holds the leg tail off when B2 = 0} 2340 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 160 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 190 0 1 {name=l101 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 2300 130 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 160 0 0 {name=l103 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2300 160 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {inverter for B2: drives DC loads only} 2340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 280 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 250 0 1 {name=l105 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 2300 310 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 280 0 0 {name=l107 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2300 280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {inverter for B2} 2340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -500 0 0 {name=MNP4 L=0.25 W=25.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -530 0 1 {name=l109 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2940 -470 0 1 {name=l110 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 2900 -500 0 0 {name=l111 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2940 -500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {W 25.6: pair leg 3, width follows its tail} 2980 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -380 0 0 {name=MNN4 L=0.25 W=25.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -410 0 1 {name=l113 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2940 -350 0 1 {name=l114 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 2900 -380 0 0 {name=l115 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2940 -380 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {mirror of MNP4} 2980 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -240 0 0 {name=MT4 L=0.5 W=3 nf=1 mult=120
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -270 0 1 {name=l117 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 2940 -210 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -240 0 0 {name=l119 sig_type=std_logic lab=GL3}
C {lab_pin.sym} 2940 -240 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {120 units: leg tail 750 uA} 2980 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -100 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -130 0 1 {name=l121 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2940 -70 0 1 {name=l122 sig_type=std_logic lab=GL3}
C {lab_pin.sym} 2900 -100 0 0 {name=l123 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2940 -100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: passes the mirror gate when B3 = 1} 2980 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 20 0 0 {name=MZ3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -10 0 1 {name=l125 sig_type=std_logic lab=GL3}
C {lab_pin.sym} 2940 50 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 20 0 0 {name=l127 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 2940 20 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: holds the leg tail off when B3 = 0} 2980 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 160 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 190 0 1 {name=l129 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 2940 130 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 160 0 0 {name=l131 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2940 160 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {inverter for B3: drives DC loads only} 2980 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 280 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 250 0 1 {name=l133 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 2940 310 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 280 0 0 {name=l135 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2940 280 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {inverter for B3} 2980 260 0 0 0.15 0.15 {}
T {SWITCHED MIM BANK: branch i adds about 2^i x 36 fF differential} 0 480 0 0 0.3 0.3 {}
T {Range limit (Ning et al., section 2, eq. 1): TR^2 = (ba*bp + ba)/(bp + ba). With the on/off ratio ba near 7 a 4.4/3.6 GHz span needs bp = Con/Cpar >= 0.63;} 0 520 0 0 0.2 0.2 {}
T {The bank gives Con = 0.60 pF against about 1.0 pF fixed (pair, varactor, loads, coil, CF): bp = 0.59, TR = 1.22.} 0 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 640 0 0 {name=CBP0 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 610 0 1 {name=l137 sig_type=std_logic lab=TP}
C {lab_pin.sym} 60 670 0 1 {name=l138 sig_type=std_logic lab=BP0}
T {6.2 x 6.2 um: 80 fF, two in series give 1 x 36 fF on} 100 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 780 0 0 {name=CBN0 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 750 0 1 {name=l139 sig_type=std_logic lab=TN}
C {lab_pin.sym} 60 810 0 1 {name=l140 sig_type=std_logic lab=BN0}
T {mirror of CBP0} 100 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 920 0 0 {name=MS0 L=0.15 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 890 0 1 {name=l141 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 80 950 0 1 {name=l142 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 40 920 0 0 {name=l143 sig_type=std_logic lab=B0}
C {lab_pin.sym} 80 920 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {W 24 nf 2: branch Q about 25 at 4.4 GHz when on, on/off ratio about 7.6} 120 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 60 1060 0 0 {name=RBP0 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 1030 0 1 {name=l145 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 1090 0 1 {name=l146 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 40 1060 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {60 kohm: switch nodes to VDD when off, to VSS when on; high enough to cost the branch little Q} 100 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 60 1180 0 0 {name=RBN0 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 1150 0 1 {name=l148 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 60 1210 0 1 {name=l149 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 40 1180 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {mirror of RBP0} 100 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 640 0 0 {name=CBP1 model=cap_mim_m3_1 W=8.768 L=8.768 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=l151 sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 670 0 1 {name=l152 sig_type=std_logic lab=BP1}
T {8.768 x 8.768 um: 161 fF, two in series give 2 x 36 fF on} 740 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 780 0 0 {name=CBN1 model=cap_mim_m3_1 W=8.768 L=8.768 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l153 sig_type=std_logic lab=TN}
C {lab_pin.sym} 700 810 0 1 {name=l154 sig_type=std_logic lab=BN1}
T {mirror of CBP1} 740 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 920 0 0 {name=MS1 L=0.15 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l155 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 720 950 0 1 {name=l156 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 680 920 0 0 {name=l157 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 920 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {W 48 nf 4: branch Q about 25 at 4.4 GHz when on, on/off ratio about 7.6} 760 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 1060 0 0 {name=RBP1 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1030 0 1 {name=l159 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 700 1090 0 1 {name=l160 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 680 1060 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {60 kohm: switch nodes to VDD when off, to VSS when on; high enough to cost the branch little Q} 740 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 1180 0 0 {name=RBN1 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1150 0 1 {name=l162 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 700 1210 0 1 {name=l163 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 680 1180 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {mirror of RBP1} 740 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 640 0 0 {name=CBP2 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 610 0 1 {name=l165 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1340 670 0 1 {name=l166 sig_type=std_logic lab=BP2}
T {12.4 x 12.4 um: 321 fF, two in series give 4 x 36 fF on} 1380 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 780 0 0 {name=CBN2 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 750 0 1 {name=l167 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1340 810 0 1 {name=l168 sig_type=std_logic lab=BN2}
T {mirror of CBP2} 1380 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 920 0 0 {name=MS2 L=0.15 W=96 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 890 0 1 {name=l169 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1360 950 0 1 {name=l170 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1320 920 0 0 {name=l171 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1360 920 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {W 96 nf 8: branch Q about 25 at 4.4 GHz when on, on/off ratio about 7.6} 1400 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 1060 0 0 {name=RBP2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 1030 0 1 {name=l173 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1340 1090 0 1 {name=l174 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1320 1060 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {60 kohm: switch nodes to VDD when off, to VSS when on; high enough to cost the branch little Q} 1380 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 1180 0 0 {name=RBN2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 1150 0 1 {name=l176 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1340 1210 0 1 {name=l177 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1320 1180 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {mirror of RBP2} 1380 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 640 0 0 {name=CBP3 model=cap_mim_m3_1 W=17.536 L=17.536 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 610 0 1 {name=l179 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1980 670 0 1 {name=l180 sig_type=std_logic lab=BP3}
T {17.536 x 17.536 um: 643 fF, two in series give 8 x 36 fF on} 2020 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 780 0 0 {name=CBN3 model=cap_mim_m3_1 W=17.536 L=17.536 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 750 0 1 {name=l181 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1980 810 0 1 {name=l182 sig_type=std_logic lab=BN3}
T {mirror of CBP3} 2020 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 920 0 0 {name=MS3 L=0.15 W=192 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 890 0 1 {name=l183 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 2000 950 0 1 {name=l184 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1960 920 0 0 {name=l185 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2000 920 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {W 192 nf 16: branch Q about 25 at 4.4 GHz when on, on/off ratio about 7.6} 2040 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 1060 0 0 {name=RBP3 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1030 0 1 {name=l187 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 1980 1090 0 1 {name=l188 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 1960 1060 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {60 kohm: switch nodes to VDD when off, to VSS when on; high enough to cost the branch little Q} 2020 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 1180 0 0 {name=RBN3 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1150 0 1 {name=l190 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1980 1210 0 1 {name=l191 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 1960 1180 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {mirror of RBP3} 2020 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 640 0 0 {name=CF model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2660 610 0 1 {name=l193 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2660 670 0 1 {name=l194 sig_type=std_logic lab=TN}
T {15.2 x 15.2 um: fixed tank share, centres the bank on 4.0 GHz} 2700 620 0 0 0.15 0.15 {}
T {VARACTOR SLICES: well on VCTRL, gate AC-coupled to the tank and biased at a stepped voltage} 0 1340 0 0 0.3 0.3 {}
T {The capacitance falls as VCTRL rises, so the frequency rises with VCTRL. hvt at L 0.25: Q above 15 through the turn-over.} 0 1380 0 0 0.2 0.2 {}
T {The kit symbol writes both VM and m, which ngspice multiplies twice; each varactor writes VM alone.} 0 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1480 0 0 {name=CCP1 model=cap_mim_m3_1 W=21.7 L=21.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 1450 0 1 {name=l195 sig_type=std_logic lab=TP}
C {lab_pin.sym} 60 1510 0 1 {name=l196 sig_type=std_logic lab=GP1}
T {21.7 x 21.7 um: coupling about 4x the slice's largest value} 100 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1620 0 0 {name=CCN1 model=cap_mim_m3_1 W=21.7 L=21.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 1590 0 1 {name=l197 sig_type=std_logic lab=TN}
C {lab_pin.sym} 60 1650 0 1 {name=l198 sig_type=std_logic lab=GN1}
T {mirror of CCP1} 100 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 60 1760 0 0 {name=CVP1 model=cap_var_hvt W=2 L=0.25 VM=45 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 60 1730 0 1 {name=l199 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 60 1790 0 1 {name=l200 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 1780 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {45 x 2/0.25: slice 1, a little smaller toward high VCTRL, where the swing grows} 100 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 60 1900 0 0 {name=CVN1 model=cap_var_hvt W=2 L=0.25 VM=45 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 60 1870 0 1 {name=l202 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 60 1930 0 1 {name=l203 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 1920 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {mirror of CVP1} 100 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 60 2040 0 0 {name=RGP1 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 2010 0 1 {name=l205 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 60 2070 0 1 {name=l206 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 40 2040 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {5.0 kohm: gate bias, settles the gate in about 8 ns, costs about 7% of tank Q} 100 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 60 2160 0 0 {name=RGN1 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 2130 0 1 {name=l208 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 60 2190 0 1 {name=l209 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 40 2160 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {mirror of RGP1} 100 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1480 0 0 {name=CCP2 model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1450 0 1 {name=l211 sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 1510 0 1 {name=l212 sig_type=std_logic lab=GP2}
T {21.2 x 21.2 um: coupling about 4x the slice's largest value} 740 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1620 0 0 {name=CCN2 model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1590 0 1 {name=l213 sig_type=std_logic lab=TN}
C {lab_pin.sym} 700 1650 0 1 {name=l214 sig_type=std_logic lab=GN2}
T {mirror of CCP2} 740 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 700 1760 0 0 {name=CVP2 model=cap_var_hvt W=2 L=0.25 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 700 1730 0 1 {name=l215 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 700 1790 0 1 {name=l216 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 660 1780 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {43 x 2/0.25: slice 2, a little smaller toward high VCTRL, where the swing grows} 740 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 700 1900 0 0 {name=CVN2 model=cap_var_hvt W=2 L=0.25 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 700 1870 0 1 {name=l218 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 700 1930 0 1 {name=l219 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 660 1920 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {mirror of CVP2} 740 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 2040 0 0 {name=RGP2 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2010 0 1 {name=l221 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 700 2070 0 1 {name=l222 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 680 2040 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {5.0 kohm: gate bias, settles the gate in about 8 ns, costs about 7% of tank Q} 740 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 2160 0 0 {name=RGN2 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2130 0 1 {name=l224 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 700 2190 0 1 {name=l225 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 680 2160 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {mirror of RGP2} 740 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1480 0 0 {name=CCP3 model=cap_mim_m3_1 W=20.7 L=20.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 1450 0 1 {name=l227 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1340 1510 0 1 {name=l228 sig_type=std_logic lab=GP3}
T {20.7 x 20.7 um: coupling about 4x the slice's largest value} 1380 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1620 0 0 {name=CCN3 model=cap_mim_m3_1 W=20.7 L=20.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 1590 0 1 {name=l229 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1340 1650 0 1 {name=l230 sig_type=std_logic lab=GN3}
T {mirror of CCP3} 1380 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1340 1760 0 0 {name=CVP3 model=cap_var_hvt W=2 L=0.25 VM=41 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1340 1730 0 1 {name=l231 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1340 1790 0 1 {name=l232 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 1780 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {41 x 2/0.25: slice 3, a little smaller toward high VCTRL, where the swing grows} 1380 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1340 1900 0 0 {name=CVN3 model=cap_var_hvt W=2 L=0.25 VM=41 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1340 1870 0 1 {name=l234 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1340 1930 0 1 {name=l235 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 1920 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {mirror of CVP3} 1380 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 2040 0 0 {name=RGP3 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 2010 0 1 {name=l237 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1340 2070 0 1 {name=l238 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 1320 2040 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {5.0 kohm: gate bias, settles the gate in about 8 ns, costs about 7% of tank Q} 1380 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 2160 0 0 {name=RGN3 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 2130 0 1 {name=l240 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1340 2190 0 1 {name=l241 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 1320 2160 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {mirror of RGP3} 1380 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1480 0 0 {name=CCP4 model=cap_mim_m3_1 W=20.2 L=20.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 1450 0 1 {name=l243 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1980 1510 0 1 {name=l244 sig_type=std_logic lab=GP4}
T {20.2 x 20.2 um: coupling about 4x the slice's largest value} 2020 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1620 0 0 {name=CCN4 model=cap_mim_m3_1 W=20.2 L=20.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 1590 0 1 {name=l245 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1980 1650 0 1 {name=l246 sig_type=std_logic lab=GN4}
T {mirror of CCP4} 2020 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1980 1760 0 0 {name=CVP4 model=cap_var_hvt W=2 L=0.25 VM=39 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1980 1730 0 1 {name=l247 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 1980 1790 0 1 {name=l248 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1940 1780 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {39 x 2/0.25: slice 4, a little smaller toward high VCTRL, where the swing grows} 2020 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1980 1900 0 0 {name=CVN4 model=cap_var_hvt W=2 L=0.25 VM=39 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1980 1870 0 1 {name=l250 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 1980 1930 0 1 {name=l251 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1940 1920 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {mirror of CVP4} 2020 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 2040 0 0 {name=RGP4 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 2010 0 1 {name=l253 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 1980 2070 0 1 {name=l254 sig_type=std_logic lab=VT4}
C {lab_pin.sym} 1960 2040 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {5.0 kohm: gate bias, settles the gate in about 8 ns, costs about 7% of tank Q} 2020 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 2160 0 0 {name=RGN4 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 2130 0 1 {name=l256 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 1980 2190 0 1 {name=l257 sig_type=std_logic lab=VT4}
C {lab_pin.sym} 1960 2160 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {mirror of RGP4} 2020 2140 0 0 0.15 0.15 {}
T {STEPPED BIAS DIVIDER} 2660 1340 0 0 0.3 0.3 {}
T {Its top is the port VSL, so a temperature term can be added outside the drawn cell.} 2660 1400 0 0 0.2 0.2 {}
T {About 2.3 kohm at a tap keeps the taps still while VCTRL moves; the gate bias then settles in about 13 ns.
Drawn 2.85 um wide, a width the kit draws (2 um has no drawn form), at the lengths that keep each value at tt and 27 C.} 2660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1480 0 0 {name=RD1 W=2.85 L=4.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1450 0 1 {name=l259 sig_type=std_logic lab=VSL}
C {lab_pin.sym} 2720 1510 0 1 {name=l260 sig_type=std_logic lab=VT4}
C {lab_pin.sym} 2700 1480 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {0.66 kohm: tap VT4 at 0.942 VSL} 2760 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1620 0 0 {name=RD2 W=2.85 L=17.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1590 0 1 {name=l262 sig_type=std_logic lab=VT4}
C {lab_pin.sym} 2720 1650 0 1 {name=l263 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 2700 1620 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {2.13 kohm: tap VT3 at 0.752 VSL} 2760 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1760 0 0 {name=RD3 W=2.85 L=17.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1730 0 1 {name=l265 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 2720 1790 0 1 {name=l266 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 2700 1760 0 0 {name=l267 sig_type=std_logic lab=VSS}
T {2.13 kohm: tap VT2 at 0.562 VSL} 2760 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1900 0 0 {name=RD4 W=2.85 L=17.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1870 0 1 {name=l268 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 2720 1930 0 1 {name=l269 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 2700 1900 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {2.13 kohm: tap VT1 at 0.372 VSL} 2760 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 2040 0 0 {name=RD5 W=2.85 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2010 0 1 {name=l271 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 2720 2070 0 1 {name=l272 sig_type=std_logic lab=VF}
C {lab_pin.sym} 2700 2040 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {0.70 kohm: with the foot device, tap VT1 at 0.372 VSL at tt} 2760 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2200 0 0 {name=MDF L=0.5 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 2170 0 1 {name=l400 sig_type=std_logic lab=VF}
C {lab_pin.sym} 2700 2200 0 0 {name=l401 sig_type=std_logic lab=VF}
C {lab_pin.sym} 2740 2230 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 2200 0 1 {name=l403 sig_type=std_logic lab=VSS}
T {1000/0.5 in 50 fingers, diode: the foot runs in weak inversion, so its V_GS falls about 0.7 mV/C and pulls the low taps down when hot, against the tank slowing} 2780 2180 0 0 0.15 0.15 {}
T {WIRE LOADS} 3300 480 0 0 0.3 0.3 {}
C {capa.sym} 3360 640 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 610 0 1 {name=l274 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3360 670 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {wire load estimate, ~200 um} 3400 620 0 0 0.15 0.15 {}
C {capa.sym} 3360 780 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 750 0 1 {name=l276 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3360 810 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {wire load estimate, ~200 um} 3400 760 0 0 0.15 0.15 {}
C {capa.sym} 3360 920 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 890 0 1 {name=l278 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 3360 950 0 1 {name=l279 sig_type=std_logic lab=VSS}
T {wire load estimate, ~100 um} 3400 900 0 0 0.15 0.15 {}
C {capa.sym} 3360 1060 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1030 0 1 {name=l280 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3360 1090 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {wire load estimate, ~200 um: the mirror gate runs along the base tail and all four leg tails} 3400 1040 0 0 0.15 0.15 {}
C {capa.sym} 3360 1200 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1170 0 1 {name=l282 sig_type=std_logic lab=S0}
C {lab_pin.sym} 3360 1230 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {wire load estimate, ~200 um: the base tail node joins the 320 tail units and both 64 um pair devices} 3400 1180 0 0 0.15 0.15 {}
C {capa.sym} 3360 1340 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1310 0 1 {name=l284 sig_type=std_logic lab=SL0}
C {lab_pin.sym} 3360 1370 0 1 {name=l285 sig_type=std_logic lab=VSS}
T {wire load estimate, ~20 um: leg 0 joins 15 tail units and its pair} 3400 1320 0 0 0.15 0.15 {}
C {capa.sym} 3360 1480 0 0 {name=CW7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1450 0 1 {name=l286 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 3360 1510 0 1 {name=l287 sig_type=std_logic lab=VSS}
T {wire load estimate, ~30 um: leg 1 joins 30 tail units and its pair} 3400 1460 0 0 0.15 0.15 {}
C {capa.sym} 3360 1620 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1590 0 1 {name=l288 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 3360 1650 0 1 {name=l289 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um: leg 2 joins 60 tail units and its pair} 3400 1600 0 0 0.15 0.15 {}
C {capa.sym} 3360 1760 0 0 {name=CW9 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1730 0 1 {name=l290 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 3360 1790 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {wire load estimate, ~80 um: leg 3 joins 120 tail units and its pair} 3400 1740 0 0 0.15 0.15 {}
C {capa.sym} 3360 1900 0 0 {name=CW10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 1870 0 1 {name=l292 sig_type=std_logic lab=GL0}
C {lab_pin.sym} 3360 1930 0 1 {name=l293 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um: from the switch beside the bias input to leg 0 tail gates} 3400 1880 0 0 0.15 0.15 {}
C {capa.sym} 3360 2040 0 0 {name=CW11 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 2010 0 1 {name=l294 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 3360 2070 0 1 {name=l295 sig_type=std_logic lab=VSS}
T {wire load estimate, ~60 um: from the switch to leg 1 tail gates} 3400 2020 0 0 0.15 0.15 {}
C {capa.sym} 3360 2180 0 0 {name=CW12 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 2150 0 1 {name=l296 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 3360 2210 0 1 {name=l297 sig_type=std_logic lab=VSS}
T {wire load estimate, ~80 um: from the switch to leg 2 tail gates} 3400 2160 0 0 0.15 0.15 {}
C {capa.sym} 3360 2320 0 0 {name=CW13 m=1 value=11f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 2290 0 1 {name=l298 sig_type=std_logic lab=GL3}
C {lab_pin.sym} 3360 2350 0 1 {name=l299 sig_type=std_logic lab=VSS}
T {wire load estimate, ~110 um: from the switch to leg 3 tail gates} 3400 2300 0 0 0.15 0.15 {}
