v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=TP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=TN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=IB}
C {opin.sym} -400 -200 0 0 {name=p6 lab=IT}
T {BIAS AND MAXIMUM TAIL} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -500 0 0 {name=MI L=0.5 W=3 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 -470 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {16 units of 3/0.5: diode for IB = 100 uA, the core tail unit} 120 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -360 0 0 {name=MM L=0.5 W=3 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -390 0 1 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 -330 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -360 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {8 units: 50 uA into the PMOS diode} 120 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -220 0 0 {name=MPD L=0.5 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -250 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -190 0 1 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 -220 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 -220 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {lvt, 2 units of 4/0.5: 25 uA a unit, since a regular PMOS left the amplifier tail no headroom} 120 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -80 0 0 {name=MPO L=0.5 W=4 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -110 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -50 0 1 {name=l14 sig_type=std_logic lab=IT}
C {lab_pin.sym} 40 -80 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 -80 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt, 6 units: 150 uA, the tail clamp at 1.5 times the plain bias; 7 units let ff run to 1.40 V hot at 1.89 V} 120 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=MS L=0.5 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l17 sig_type=std_logic lab=IT}
C {lab_pin.sym} 80 90 0 1 {name=l18 sig_type=std_logic lab=SD}
C {lab_pin.sym} 40 60 0 0 {name=l19 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 80 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 4/0.5: takes current from the tail input above VINT = 0.5 V} 120 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 60 200 0 0 {name=RDEG W=0.35 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 170 0 1 {name=l21 sig_type=std_logic lab=SD}
C {lab_pin.sym} 60 230 0 1 {name=l22 sig_type=std_logic lab=ST}
C {lab_pin.sym} 40 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {1.5 kohm: sets the loop gain by a resistor rather than the device corner} 120 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 340 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 310 0 1 {name=l24 sig_type=std_logic lab=ST}
C {lab_pin.sym} 80 370 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 340 0 0 {name=l26 sig_type=std_logic lab=SW}
C {lab_pin.sym} 80 340 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {W/L 4/0.15: opens while the swing is under the floor, so the tail sits at its clamp} 120 320 0 0 0.15 0.15 {}
T {SWING DETECTOR AND REPLICA} 640 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=RTP W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -530 0 1 {name=l28 sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 -470 0 1 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 -500 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {20 kohm: common-mode tap, 40 kohm across the tank} 760 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 -360 0 0 {name=RTN W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -390 0 1 {name=l31 sig_type=std_logic lab=TN}
C {lab_pin.sym} 700 -330 0 1 {name=l32 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 -360 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {mirror of RTP} 760 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -220 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -250 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 700 -190 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {0.2 pF: takes the second harmonic off the tap} 760 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MDP L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 0 1 {name=l37 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 680 -80 0 0 {name=l38 sig_type=std_logic lab=TP}
C {lab_pin.sym} 720 -80 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {W/L 8/0.15: peak follower, about 10 fF on each tank node} 760 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MDN L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 90 0 1 {name=l41 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 680 60 0 0 {name=l42 sig_type=std_logic lab=TN}
C {lab_pin.sym} 720 60 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {mirror of MDP} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MDS L=0.5 W=3 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l44 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 720 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {4 units: 25 uA, lets VDET follow a falling swing at 0.25 V/ns} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 340 0 0 {name=CDET model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 310 0 1 {name=l48 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 700 370 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {0.1 pF: about 30 mV of droop between peaks, common to the replica} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MRP L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 510 0 1 {name=l51 sig_type=std_logic lab=RS}
C {lab_pin.sym} 680 480 0 0 {name=l52 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 720 480 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {replica of MDP on the tap} 760 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MRN L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 590 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 650 0 1 {name=l55 sig_type=std_logic lab=RS}
C {lab_pin.sym} 680 620 0 0 {name=l56 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 720 620 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {replica of MDN} 760 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MRS L=0.5 W=3 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l58 sig_type=std_logic lab=RS}
C {lab_pin.sym} 720 790 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 760 0 0 {name=l60 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 760 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {5 units: 25 uA as MDS plus about 6 uA of divider current} 760 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CREP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l62 sig_type=std_logic lab=RS}
C {lab_pin.sym} 700 930 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {matches CDET} 760 880 0 0 0.15 0.15 {}
T {REFERENCE OFFSET FROM VDD} 1280 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -500 0 0 {name=RA W=0.35 L=181.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -530 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 -470 0 1 {name=l65 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1320 -500 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {166 kohm: VREF - RS = 0.17 (VDD - RS), a swing near 0.9 V at tt} 1400 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -360 0 0 {name=RB W=0.35 L=28.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -390 0 1 {name=l67 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1340 -330 0 1 {name=l68 sig_type=std_logic lab=VFL}
C {lab_pin.sym} 1320 -360 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {26 kohm} 1400 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -220 0 0 {name=RC W=0.35 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -250 0 1 {name=l70 sig_type=std_logic lab=VFL}
C {lab_pin.sym} 1340 -190 0 1 {name=l71 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1320 -220 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {8 kohm: start floor VFL - RS = 0.04 (VDD - RS)} 1400 -240 0 0 0.15 0.15 {}
T {INTEGRATING AMPLIFIER} 1920 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -500 0 0 {name=MA1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -530 0 1 {name=l73 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2000 -470 0 1 {name=l74 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 1960 -500 0 0 {name=l75 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 2000 -500 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {lvt W/L 2/1: PMOS pair, inputs near 0.8 V leave the tail 0.3 V} 2040 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -360 0 0 {name=MA2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -390 0 1 {name=l77 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2000 -330 0 1 {name=l78 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1960 -360 0 0 {name=l79 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 -360 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {mirror of MA1} 2040 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -220 0 0 {name=MAT L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -250 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 -190 0 1 {name=l82 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1960 -220 0 0 {name=l83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2000 -220 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {lvt, 1 unit of MPD: 25 uA tail, slews the integrator at about 0.2 V/ns} 2040 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -80 0 0 {name=MAN1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -110 0 1 {name=l85 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 2000 -50 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -80 0 0 {name=l87 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 2000 -80 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {W/L 2/1: load mirror} 2040 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 60 0 0 {name=MAN2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 30 0 1 {name=l89 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 2000 90 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 60 0 0 {name=l91 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 2000 60 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {mirror of MAN1} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 200 0 0 {name=RZ W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 170 0 1 {name=l93 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1980 230 0 1 {name=l94 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1960 200 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {20 kohm: zero near the tail input pole, damps the loop} 2040 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 340 0 0 {name=CINT model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 310 0 1 {name=l96 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1980 370 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {0.1 pF: integrator, about 20 MHz crossover with RZ} 2040 320 0 0 0.15 0.15 {}
T {INTEGRATOR LOW LIMIT} 2560 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -500 0 0 {name=MKP L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 -530 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -470 0 1 {name=l99 sig_type=std_logic lab=VKG}
C {lab_pin.sym} 2600 -500 0 0 {name=l100 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2640 -500 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {lvt W/L 1/2: about 1.6 uA into the stack} 2680 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -360 0 0 {name=MK2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -390 0 1 {name=l102 sig_type=std_logic lab=VKG}
C {lab_pin.sym} 2640 -330 0 1 {name=l103 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2600 -360 0 0 {name=l104 sig_type=std_logic lab=VKG}
C {lab_pin.sym} 2640 -360 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {W/L 1/0.5: level shift, matches MKF} 2680 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -220 0 0 {name=MK1 L=0.5 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -250 0 1 {name=l106 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2640 -190 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -220 0 0 {name=l108 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2640 -220 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {2 x 2/0.5: replica of MS at its first microamps} 2680 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -80 0 0 {name=MKF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -110 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -50 0 1 {name=l111 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 2600 -80 0 0 {name=l112 sig_type=std_logic lab=VKG}
C {lab_pin.sym} 2640 -80 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {W/L 1/0.5: holds VZ near the MS threshold, so the loop leaves its start in a few ns} 2680 -100 0 0 0.15 0.15 {}
T {START CLAMP} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1500 0 0 {name=MCT L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1470 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1530 0 1 {name=l115 sig_type=std_logic lab=CT}
C {lab_pin.sym} 40 1500 0 0 {name=l116 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 1500 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {lvt W/L 1/0.5 on PD: about 6 uA tail} 120 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1640 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1610 0 1 {name=l118 sig_type=std_logic lab=CT}
C {lab_pin.sym} 80 1670 0 1 {name=l119 sig_type=std_logic lab=CO1}
C {lab_pin.sym} 40 1640 0 0 {name=l120 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 80 1640 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {lvt W/L 2/0.5: PMOS floor comparator, since VDET and VFL sit near 0.48 and 0.22 V at ss, -40 C, 1.71 V, under an NMOS threshold} 120 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1780 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1750 0 1 {name=l122 sig_type=std_logic lab=CT}
C {lab_pin.sym} 80 1810 0 1 {name=l123 sig_type=std_logic lab=CLN}
C {lab_pin.sym} 40 1780 0 0 {name=l124 sig_type=std_logic lab=VFL}
C {lab_pin.sym} 80 1780 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {mirror of MC1} 120 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1920 0 0 {name=MCP1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1890 0 1 {name=l126 sig_type=std_logic lab=CO1}
C {lab_pin.sym} 80 1950 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1920 0 0 {name=l128 sig_type=std_logic lab=CO1}
C {lab_pin.sym} 80 1920 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {W/L 1/1: load mirror} 120 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2060 0 0 {name=MCP2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2030 0 1 {name=l130 sig_type=std_logic lab=CLN}
C {lab_pin.sym} 80 2090 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2060 0 0 {name=l132 sig_type=std_logic lab=CO1}
C {lab_pin.sym} 80 2060 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {mirror of MCP1} 120 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2200 0 0 {name=MCH L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2170 0 1 {name=l134 sig_type=std_logic lab=CLN}
C {lab_pin.sym} 80 2230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2200 0 0 {name=l136 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 2200 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {W/L 0.42/4 on IB: about 0.1 uA holds CLN low while the pair is off, so a stopped core stays clamped} 120 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2340 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2310 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2370 0 1 {name=l139 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 40 2340 0 0 {name=l140 sig_type=std_logic lab=CLN}
C {lab_pin.sym} 80 2340 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {inverter: CLP high while the swing is under the floor} 120 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2480 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2450 0 1 {name=l142 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 80 2510 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2480 0 0 {name=l144 sig_type=std_logic lab=CLN}
C {lab_pin.sym} 80 2480 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {inverter} 120 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2620 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2590 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2650 0 1 {name=l147 sig_type=std_logic lab=SW}
C {lab_pin.sym} 40 2620 0 0 {name=l148 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 80 2620 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {inverter: SW high once the swing passes the floor} 120 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2760 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2730 0 1 {name=l150 sig_type=std_logic lab=SW}
C {lab_pin.sym} 80 2790 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2760 0 0 {name=l152 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 80 2760 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {inverter} 120 2740 0 0 0.15 0.15 {}
T {WIRE LOADS} 640 1380 0 0 0.3 0.3 {}
C {capa.sym} 700 1500 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1470 0 1 {name=l154 sig_type=std_logic lab=IT}
C {lab_pin.sym} 700 1530 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {wire load estimate, ~100 um to the tail mirror across the pair} 760 1480 0 0 0.15 0.15 {}
C {capa.sym} 700 1640 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1610 0 1 {name=l156 sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 1670 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um tap from the tank} 760 1620 0 0 0.15 0.15 {}
C {capa.sym} 700 1780 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1750 0 1 {name=l158 sig_type=std_logic lab=TN}
C {lab_pin.sym} 700 1810 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um tap from the tank} 760 1760 0 0 0.15 0.15 {}
C {capa.sym} 700 1920 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1890 0 1 {name=l160 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 700 1950 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um from the amplifier to MS beside the tail} 760 1900 0 0 0.15 0.15 {}
