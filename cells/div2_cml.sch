v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {capa.sym} -2500 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -2500 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -2500 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um} -2460 40 0 0 0.2 0.2 {}
C {capa.sym} -2500 320 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -2500 290 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} -2500 350 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um} -2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -2000 -30 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} -2000 30 0 0 {name=l6 sig_type=std_logic lab=CKP}
T {MIM 8 x 8, about 130 fF:
several times the clock gates, so most of the tank swing reaches them} -1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 320 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -2000 290 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} -2000 350 0 0 {name=l8 sig_type=std_logic lab=CKN}
T {MIM 8 x 8:
as C1} -1960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1500 0 0 0 {name=R5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1500 -30 0 0 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1500 30 0 0 {name=l10 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -1520 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {L 20, 23 kohm:
clock bias, high-pass 50 MHz with C1} -1460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1500 320 0 0 {name=R6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1500 290 0 0 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1500 350 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -1520 320 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {L 20:
as R5} -1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -2000 -640 0 0 {name=R7 L=29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2000 -670 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2000 -610 0 0 {name=l16 sig_type=std_logic lab=VB}
C {lab_pin.sym} -2020 -640 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {L 29, 33 kohm:
with R8, VB = 0.64 VDD, 20 uA} -1960 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -2000 -400 0 0 {name=R8 L=51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2000 -430 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} -2000 -370 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2020 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {L 51, 57 kohm:
clock pair at 1.14 V leaves 0.3 V on the tail} -1960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -400 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -1500 -430 0 0 {name=l21 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1500 -370 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MIM 10 x 10, about 200 fF:
holds VB against clock feedthrough} -1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 800 0 0 {name=M1 L=0.3 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 770 0 0 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1020 800 0 0 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} -980 830 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 800 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {diode W/L 16/0.3:
100 uA at Vgs 0.76 V; L 0.3 for mirror match} -960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2 L=0.3 W=4 nf=1 mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l27 sig_type=std_logic lab=TM}
C {lab_pin.sym} -20 800 0 0 {name=l28 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 830 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {tail W/L 104/0.3, 6.5 x M1:
580 uA at Vds 0.32 V (tt), 0.23 V (ss)} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M3 L=0.3 W=4 nf=1 mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l31 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1980 800 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 830 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {tail:
as M2} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 560 0 0 {name=M4 L=0.15 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 530 0 0 {name=l35 sig_type=std_logic lab=AM}
C {lab_pin.sym} -270 560 0 0 {name=l36 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -230 590 0 0 {name=l37 sig_type=std_logic lab=TM}
C {lab_pin.sym} -230 560 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {clock pair lvt 8/0.15:
divides 2.6 to 5.3 GHz at 0.25 V a side; lvt for tail headroom} -210 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 560 0 0 {name=M5 L=0.15 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l39 sig_type=std_logic lab=BM}
C {lab_pin.sym} 480 560 0 0 {name=l40 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 520 590 0 0 {name=l41 sig_type=std_logic lab=TM}
C {lab_pin.sym} 520 560 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {clock pair:
as M4} 540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 560 0 0 {name=M10 L=0.15 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 530 0 0 {name=l43 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1730 560 0 0 {name=l44 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1770 590 0 0 {name=l45 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1770 560 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {clock pair:
as M4} 1790 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 560 0 0 {name=M11 L=0.15 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=l47 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2480 560 0 0 {name=l48 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 2520 590 0 0 {name=l49 sig_type=std_logic lab=TS}
C {lab_pin.sym} 2520 560 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {clock pair:
as M4} 2540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 290 0 0 {name=M6 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 260 0 0 {name=l51 sig_type=std_logic lab=MN}
C {lab_pin.sym} -520 290 0 0 {name=l52 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -480 320 0 0 {name=l53 sig_type=std_logic lab=AM}
C {lab_pin.sym} -480 290 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {track pair lvt 8/0.15:
output 33 ps after the tank crossing at tt} -460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 290 0 0 {name=M7 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 260 0 0 {name=l55 sig_type=std_logic lab=MP}
C {lab_pin.sym} -140 290 0 0 {name=l56 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -100 320 0 0 {name=l57 sig_type=std_logic lab=AM}
C {lab_pin.sym} -100 290 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {track pair:
as M6} -80 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 290 0 0 {name=M8 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l59 sig_type=std_logic lab=MN}
C {lab_pin.sym} 360 290 0 0 {name=l60 sig_type=std_logic lab=MP}
C {lab_pin.sym} 400 320 0 0 {name=l61 sig_type=std_logic lab=BM}
C {lab_pin.sym} 400 290 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {latch pair lvt 8/0.15:
regenerates in the hold half cycle; 4 um pairs failed to divide} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 290 0 0 {name=M9 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 260 0 0 {name=l63 sig_type=std_logic lab=MP}
C {lab_pin.sym} 730 290 0 0 {name=l64 sig_type=std_logic lab=MN}
C {lab_pin.sym} 770 320 0 0 {name=l65 sig_type=std_logic lab=BM}
C {lab_pin.sym} 770 290 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {latch pair:
as M8} 790 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 290 0 0 {name=M12 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 260 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 290 0 0 {name=l68 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1520 320 0 0 {name=l69 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1520 290 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {track pair:
as M6} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 290 0 0 {name=M13 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 260 0 0 {name=l71 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1860 290 0 0 {name=l72 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1900 320 0 0 {name=l73 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1900 290 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {track pair:
as M6} 1920 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 290 0 0 {name=M14 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2400 260 0 0 {name=l75 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2360 290 0 0 {name=l76 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 320 0 0 {name=l77 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2400 290 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {latch pair:
as M8} 2420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 290 0 0 {name=M15 L=0.15 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2770 260 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2730 290 0 0 {name=l80 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2770 320 0 0 {name=l81 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2770 290 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {latch pair:
as M8} 2790 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 -80 0 0 {name=R1 L=2.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -110 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -50 0 0 {name=l84 sig_type=std_logic lab=MP}
C {lab_pin.sym} -140 -80 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {L 2.47, 3% above R2:
breaks the balanced state a noiseless run would hold} -80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 380 -80 0 0 {name=R2 L=2.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -110 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -50 0 0 {name=l87 sig_type=std_logic lab=MN}
C {lab_pin.sym} 360 -80 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {L 2.4 x W 1.41, 810 ohm:
about 0.5 V swing at 580 uA} 420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -80 0 0 {name=R3 L=2.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -110 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -50 0 0 {name=l90 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 -80 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {load:
as R2} 1540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -80 0 0 {name=R4 L=2.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -110 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 -50 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 -80 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {load:
as R2} 2040 -40 0 0 0.2 0.2 {}
C {capa.sym} 3250 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3250 -30 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3250 30 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire load estimate, ~20 um} 3290 40 0 0 0.2 0.2 {}
C {capa.sym} 3250 320 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3250 290 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3250 350 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load estimate, ~20 um} 3290 360 0 0 0.2 0.2 {}
T {MASTER LATCH, TRACKS WHILE INP IS HIGH} -500 -320 0 0 0.3 0.3 {}
T {SLAVE LATCH, TRACKS WHILE INN IS HIGH} 1500 -320 0 0 0.3 0.3 {}
T {CLOCK COUPLING AND BIAS} -2500 -880 0 0 0.3 0.3 {}
C {iopin.sym} -2800 -200 0 0 {name=p99 lab=VDD}
C {iopin.sym} -2800 -160 0 0 {name=p100 lab=VSS}
C {ipin.sym} -2800 -120 0 0 {name=p101 lab=INP}
C {ipin.sym} -2800 -80 0 0 {name=p102 lab=INN}
C {opin.sym} -2800 -40 0 0 {name=p103 lab=OUTP}
C {opin.sym} -2800 0 0 0 {name=p104 lab=OUTN}
C {ipin.sym} -2800 40 0 0 {name=p105 lab=IB}
