v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=REF}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=FB}
C {opin.sym} -700 -240 0 0 {name=p5 lab=UP}
C {opin.sym} -700 -200 0 0 {name=p6 lab=UPB}
C {opin.sym} -700 -160 0 0 {name=p7 lab=DN}
C {opin.sym} -700 -120 0 0 {name=p8 lab=DNB}
T {UP FLIP-FLOP} -440 -440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -360 0 0 {name=MP1U L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 sig_type=std_logic lab=AU}
C {lab_pin.sym} -420 -360 0 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} -380 -390 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -360 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W/L 2/0.15: precharges X in the clock low phase} -350 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -280 0 0 {name=MP2U L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -250 0 0 {name=l13 sig_type=std_logic lab=XU}
C {lab_pin.sym} -420 -280 0 0 {name=l14 sig_type=std_logic lab=RST}
C {lab_pin.sym} -380 -310 0 0 {name=l15 sig_type=std_logic lab=AU}
C {lab_pin.sym} -380 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W/L 2/0.15: series reset cut-off} -350 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MN1U L=0.15 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l17 sig_type=std_logic lab=XU}
C {lab_pin.sym} -420 -200 0 0 {name=l18 sig_type=std_logic lab=RST}
C {lab_pin.sym} -380 -170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 1.8/0.15: reset discharge of X, slower than the DN side, so UP lasts longer in lock: the pump source turns on later than the sink} -350 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -360 0 0 {name=MP3U L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l21 sig_type=std_logic lab=YU}
C {lab_pin.sym} -120 -360 0 0 {name=l22 sig_type=std_logic lab=XU}
C {lab_pin.sym} -80 -390 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {W/L 8/0.15: restores Y fast on reset} -50 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -280 0 0 {name=MN2U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -310 0 0 {name=l25 sig_type=std_logic lab=YU}
C {lab_pin.sym} -120 -280 0 0 {name=l26 sig_type=std_logic lab=REF}
C {lab_pin.sym} -80 -250 0 0 {name=l27 sig_type=std_logic lab=BU}
C {lab_pin.sym} -80 -280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 3/0.15: clock side of the evaluate stack} -50 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MN3U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l29 sig_type=std_logic lab=BU}
C {lab_pin.sym} -120 -200 0 0 {name=l30 sig_type=std_logic lab=XU}
C {lab_pin.sym} -80 -170 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W/L 3/0.15: stack sized for a 25 ps fall of Y} -50 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -360 0 0 {name=MP4U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l33 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 230 -360 0 0 {name=l34 sig_type=std_logic lab=YU}
C {lab_pin.sym} 270 -390 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -360 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {W/L 3/0.15: first inverter of the true path} 300 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -280 0 0 {name=MN4U L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -310 0 0 {name=l37 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 230 -280 0 0 {name=l38 sig_type=std_logic lab=YU}
C {lab_pin.sym} 270 -250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W/L 1.5/0.15: 2:1 for equal edges} 300 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -180 0 0 {name=MN5U L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -210 0 0 {name=l41 sig_type=std_logic lab=YU}
C {lab_pin.sym} 230 -180 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -150 0 0 {name=l43 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 270 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W/L 1.5/0.15: pass gate with the delay of the inverter beside it} 300 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MP5U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l45 sig_type=std_logic lab=YU}
C {lab_pin.sym} 230 -100 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -130 0 0 {name=l47 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 270 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W/L 3/0.15: pass gate, PMOS half} 300 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=MP6U L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l49 sig_type=std_logic lab=N2U}
C {lab_pin.sym} 580 -360 0 0 {name=l50 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 620 -390 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -360 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {W/L 6/0.15: second stage, fan-out 4} 650 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MN6U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l53 sig_type=std_logic lab=N2U}
C {lab_pin.sym} 580 -280 0 0 {name=l54 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 620 -250 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W/L 3/0.15} 650 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MP7U L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l57 sig_type=std_logic lab=M2U}
C {lab_pin.sym} 580 -180 0 0 {name=l58 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 620 -210 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -180 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {W/L 6/0.15: second stage of the complement path} 650 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN7U L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l61 sig_type=std_logic lab=M2U}
C {lab_pin.sym} 580 -100 0 0 {name=l62 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 620 -70 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {W/L 3/0.15} 650 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -360 0 0 {name=MP8U L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -330 0 0 {name=l65 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 930 -360 0 0 {name=l66 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 970 -390 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -360 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: weak latch pulls the true and complement crossings together} 1000 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -280 0 0 {name=MN8U L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -310 0 0 {name=l69 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 930 -280 0 0 {name=l70 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 970 -250 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -280 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.15: weak latch} 1000 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -180 0 0 {name=MP9U L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -150 0 0 {name=l73 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 930 -180 0 0 {name=l74 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 970 -210 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -180 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: weak latch} 1000 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MN9U L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -130 0 0 {name=l77 sig_type=std_logic lab=M1U}
C {lab_pin.sym} 930 -100 0 0 {name=l78 sig_type=std_logic lab=N1U}
C {lab_pin.sym} 970 -70 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.15: weak latch} 1000 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MP10U L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l81 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1280 -360 0 0 {name=l82 sig_type=std_logic lab=N2U}
C {lab_pin.sym} 1320 -390 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -360 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {W/L 16/0.15: drives the two steering gate pairs, about 60 fF} 1350 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MN10U L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 0 {name=l85 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1280 -280 0 0 {name=l86 sig_type=std_logic lab=N2U}
C {lab_pin.sym} 1320 -250 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -280 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {W/L 8/0.15} 1350 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=MP11U L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=l89 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1280 -180 0 0 {name=l90 sig_type=std_logic lab=M2U}
C {lab_pin.sym} 1320 -210 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -180 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {W/L 16/0.15: same drive on the complement} 1350 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN11U L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l93 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1280 -100 0 0 {name=l94 sig_type=std_logic lab=M2U}
C {lab_pin.sym} 1320 -70 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {W/L 8/0.15} 1350 -120 0 0 0.16 0.16 {}
T {DN FLIP-FLOP} -440 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 140 0 0 {name=MP1D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l97 sig_type=std_logic lab=AD}
C {lab_pin.sym} -420 140 0 0 {name=l98 sig_type=std_logic lab=FB}
C {lab_pin.sym} -380 110 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 140 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {W/L 2/0.15: precharges X in the clock low phase} -350 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 220 0 0 {name=MP2D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 250 0 0 {name=l101 sig_type=std_logic lab=XD}
C {lab_pin.sym} -420 220 0 0 {name=l102 sig_type=std_logic lab=RST}
C {lab_pin.sym} -380 190 0 0 {name=l103 sig_type=std_logic lab=AD}
C {lab_pin.sym} -380 220 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {W/L 2/0.15: series reset cut-off} -350 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=MN1D L=0.15 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l105 sig_type=std_logic lab=XD}
C {lab_pin.sym} -420 300 0 0 {name=l106 sig_type=std_logic lab=RST}
C {lab_pin.sym} -380 330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {W/L 2.2/0.15: reset discharge of X; against the UP side it puts the static error between the ports within 12 ps of zero at tt, ss and ff} -350 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 140 0 0 {name=MP3D L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l109 sig_type=std_logic lab=YD}
C {lab_pin.sym} -120 140 0 0 {name=l110 sig_type=std_logic lab=XD}
C {lab_pin.sym} -80 110 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 140 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {W/L 8/0.15: restores Y fast on reset} -50 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 220 0 0 {name=MN2D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 190 0 0 {name=l113 sig_type=std_logic lab=YD}
C {lab_pin.sym} -120 220 0 0 {name=l114 sig_type=std_logic lab=FB}
C {lab_pin.sym} -80 250 0 0 {name=l115 sig_type=std_logic lab=BD}
C {lab_pin.sym} -80 220 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {W/L 3/0.15: clock side of the evaluate stack} -50 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MN3D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l117 sig_type=std_logic lab=BD}
C {lab_pin.sym} -120 300 0 0 {name=l118 sig_type=std_logic lab=XD}
C {lab_pin.sym} -80 330 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {W/L 3/0.15: stack sized for a 25 ps fall of Y} -50 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 140 0 0 {name=MP4D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l121 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 230 140 0 0 {name=l122 sig_type=std_logic lab=YD}
C {lab_pin.sym} 270 110 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 140 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {W/L 3/0.15: first inverter of the true path} 300 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 220 0 0 {name=MN4D L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 190 0 0 {name=l125 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 230 220 0 0 {name=l126 sig_type=std_logic lab=YD}
C {lab_pin.sym} 270 250 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 220 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {W/L 1.5/0.15: 2:1 for equal edges} 300 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 320 0 0 {name=MN5D L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 290 0 0 {name=l129 sig_type=std_logic lab=YD}
C {lab_pin.sym} 230 320 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 350 0 0 {name=l131 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 270 320 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {W/L 1.5/0.15: pass gate with the delay of the inverter beside it} 300 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MP5D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 430 0 0 {name=l133 sig_type=std_logic lab=YD}
C {lab_pin.sym} 230 400 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 370 0 0 {name=l135 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 270 400 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {W/L 3/0.15: pass gate, PMOS half} 300 380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MP6D L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l137 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 580 140 0 0 {name=l138 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 620 110 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 140 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {W/L 6/0.15: second stage, fan-out 4} 650 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN6D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l141 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 580 220 0 0 {name=l142 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 620 250 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {W/L 3/0.15} 650 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MP7D L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l145 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 580 320 0 0 {name=l146 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 620 290 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 320 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {W/L 6/0.15: second stage of the complement path} 650 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN7D L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l149 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 580 400 0 0 {name=l150 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 620 430 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {W/L 3/0.15} 650 380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 140 0 0 {name=MP8D L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 170 0 0 {name=l153 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 930 140 0 0 {name=l154 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 970 110 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 140 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: weak latch pulls the true and complement crossings together} 1000 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 220 0 0 {name=MN8D L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 190 0 0 {name=l157 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 930 220 0 0 {name=l158 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 970 250 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 220 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.15: weak latch} 1000 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 320 0 0 {name=MP9D L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 350 0 0 {name=l161 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 930 320 0 0 {name=l162 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 970 290 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 320 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: weak latch} 1000 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=MN9D L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l165 sig_type=std_logic lab=M1D}
C {lab_pin.sym} 930 400 0 0 {name=l166 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 970 430 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 400 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.15: weak latch} 1000 380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 140 0 0 {name=MP10D L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l169 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1280 140 0 0 {name=l170 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 1320 110 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 140 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {W/L 16/0.15: drives the two steering gate pairs, about 60 fF} 1350 120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN10D L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l173 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1280 220 0 0 {name=l174 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 1320 250 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {W/L 8/0.15} 1350 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MP11D L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 350 0 0 {name=l177 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1280 320 0 0 {name=l178 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 1320 290 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 320 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {W/L 16/0.15: same drive on the complement} 1350 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MN11D L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l181 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1280 400 0 0 {name=l182 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 1320 430 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {W/L 8/0.15} 1350 380 0 0 0.16 0.16 {}
T {RESET AND WITH DELAY} -440 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 640 0 0 {name=MPR1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l185 sig_type=std_logic lab=R0}
C {lab_pin.sym} -420 640 0 0 {name=l186 sig_type=std_logic lab=N1U}
C {lab_pin.sym} -380 610 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 640 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {W/L 2/0.15: NAND of the two early outputs} -350 620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 720 0 0 {name=MPR2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 750 0 0 {name=l189 sig_type=std_logic lab=R0}
C {lab_pin.sym} -420 720 0 0 {name=l190 sig_type=std_logic lab=N1D}
C {lab_pin.sym} -380 690 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 720 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {W/L 2/0.15} -350 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 800 0 0 {name=MNR1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 770 0 0 {name=l193 sig_type=std_logic lab=R0}
C {lab_pin.sym} -420 800 0 0 {name=l194 sig_type=std_logic lab=N1U}
C {lab_pin.sym} -380 830 0 0 {name=l195 sig_type=std_logic lab=R0S}
C {lab_pin.sym} -380 800 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {W/L 4/0.15: series pair, fast fall starts the reset} -350 780 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 880 0 0 {name=MNR2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 850 0 0 {name=l197 sig_type=std_logic lab=R0S}
C {lab_pin.sym} -420 880 0 0 {name=l198 sig_type=std_logic lab=N1D}
C {lab_pin.sym} -380 910 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 880 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {W/L 4/0.15} -350 860 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 640 0 0 {name=MPD0 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 670 0 0 {name=l201 sig_type=std_logic lab=RST}
C {lab_pin.sym} -120 640 0 0 {name=l202 sig_type=std_logic lab=R0}
C {lab_pin.sym} -80 610 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 640 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {W/L 3/0.15: drives the four reset gates; the loop through it sets the 200 ps reset pulse} -50 620 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 720 0 0 {name=MND0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 690 0 0 {name=l205 sig_type=std_logic lab=RST}
C {lab_pin.sym} -120 720 0 0 {name=l206 sig_type=std_logic lab=R0}
C {lab_pin.sym} -80 750 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 720 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {W/L 1.5/0.15} -50 700 0 0 0.16 0.16 {}
T {WIRE LOADS} -700 1000 0 0 0.16 0.16 {}
C {capa.sym} -600 1100 0 0 {name=CW1 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 1070 0 0 {name=l209 sig_type=std_logic lab=REF}
C {lab_pin.sym} -600 1130 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {wire load estimate, ~100 um} -570 1090 0 0 0.16 0.16 {}
C {capa.sym} -350 1100 0 0 {name=CW2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -350 1070 0 0 {name=l211 sig_type=std_logic lab=FB}
C {lab_pin.sym} -350 1130 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {wire load estimate, ~100 um} -320 1090 0 0 0.16 0.16 {}
C {capa.sym} -100 1100 0 0 {name=CW3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1070 0 0 {name=l213 sig_type=std_logic lab=UP}
C {lab_pin.sym} -100 1130 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire load estimate, ~40 um} -70 1090 0 0 0.16 0.16 {}
C {capa.sym} 150 1100 0 0 {name=CW4 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1070 0 0 {name=l215 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 150 1130 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {wire load estimate, ~40 um} 180 1090 0 0 0.16 0.16 {}
C {capa.sym} 400 1100 0 0 {name=CW5 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1070 0 0 {name=l217 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 1130 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {wire load estimate, ~40 um} 430 1090 0 0 0.16 0.16 {}
C {capa.sym} 650 1100 0 0 {name=CW6 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 1070 0 0 {name=l219 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 650 1130 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {wire load estimate, ~40 um} 680 1090 0 0 0.16 0.16 {}
