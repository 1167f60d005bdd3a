v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER, 25 uA A BRANCH} -40 140 0 0 0.3 0.3 {}
T {W/L 2/1: unit device, moderate inversion at 25 uA} 240 310 0 0 0.15 0.15 {}
T {x4 of M1: K = 4 sets I = 1/(2 k R^2)} 520 310 0 0 0.15 0.15 {}
T {res_high_po W 1.41: ~5.5 kohm sets 25 uA with K = 4} 800 310 0 0 0.15 0.15 {}
T {W/L 4/1: mirror top, long L against VDD} 1080 310 0 0 0.15 0.15 {}
T {W/L 4/1: diode, the unit for every output} 1360 310 0 0 0.15 0.15 {}
T {START-UP AND ENABLE} -40 400 0 0 0.3 0.3 {}
T {W/L 0.42/8: weak pull-up, ~2 uA, off when disabled} 240 570 0 0 0.15 0.15 {}
T {W/L 1/0.5: pulls X low once NG carries current} 520 570 0 0 0.15 0.15 {}
T {W/L 1/0.5: drags PG down to start the loop} 800 570 0 0 0.15 0.15 {}
T {minimum inverter for ENB} 1080 570 0 0 0.15 0.15 {}
T {minimum inverter for ENB} 1360 570 0 0 0.15 0.15 {}
T {disable: PG to VDD turns every PMOS off} 1640 570 0 0 0.15 0.15 {}
T {disable: holds NG low} 1920 570 0 0 0.15 0.15 {}
T {disable: keeps the start-up off} 2200 570 0 0 0.15 0.15 {}
T {OSCILLATOR, DIVIDER AND BUFFER CURRENTS} -40 660 0 0 0.3 0.3 {}
T {x4 of M4: 100 uA} 240 830 0 0 0.15 0.15 {}
T {x6 of M4: 150 uA IB_CML, since at 100 uA the divider miscounted at ss, -40 C, 1.71 V} 520 830 0 0 0.15 0.15 {}
T {x4 of M4: 100 uA} 800 830 0 0 0.15 0.15 {}
T {UNIT CURRENT: VDD/2 ACROSS FILTER-TYPE RESISTORS} -40 920 0 0 0.3 0.3 {}
T {divider of four equal units, ~56 kohm each, 8 uA} 240 1090 0 0 0.15 0.15 {}
T {divider unit} 520 1090 0 0 0.15 0.15 {}
T {divider unit: VREF = VDD/2} 800 1090 0 0 0.15 0.15 {}
T {divider unit} 1080 1090 0 0 0.15 0.15 {}
T {W 4: divider off when disabled, ~0.3% of the ratio} 1360 1090 0 0 0.15 0.15 {}
T {W/L 2/5: amplifier tail ~7 uA keeps the loop slow against the resistor pole} 1640 1090 0 0 0.15 0.15 {}
T {LVT W/L 4/1: leaves the tail 0.3 V at a 0.9 V input} 1920 1090 0 0 0.15 0.15 {}
T {matches M18} 2200 1090 0 0 0.15 0.15 {}
T {LVT W/L 4/2: load, same gate voltage as the output devices} 2480 1090 0 0 0.15 0.15 {}
T {matches M20} 2760 1090 0 0 0.15 0.15 {}
T {~0.5 pF: dominant pole of the unit-current loop} 3040 1090 0 0 0.15 0.15 {}
T {disable: GU to VDD turns the unit current off} 3320 1090 0 0 0.15 0.15 {}
T {UNIT CURRENT SOURCES} -40 1180 0 0 0.3 0.3 {}
T {LVT W/L 4/2: forces VR = VREF through the resistor string} 240 1350 0 0 0.15 0.15 {}
T {same W as the loop filter resistor, so I_u R tracks VDD only} 520 1350 0 0 0.15 0.15 {}
T {string unit} 800 1350 0 0 0.15 0.15 {}
T {string unit} 1080 1350 0 0 0.15 0.15 {}
T {string unit} 1360 1350 0 0 0.15 0.15 {}
T {string unit} 1640 1350 0 0 0.15 0.15 {}
T {string unit} 1920 1350 0 0 0.15 0.15 {}
T {7 in series, ~45 kohm for 20 uA} 2200 1350 0 0 0.15 0.15 {}
T {W 3.3 against M23's 4: 16.5 uA to the pump, an 8.25 uA unit that puts tt mid-table} 2480 1350 0 0 0.15 0.15 {}
T {matches M23: I_u to vforce} 2760 1350 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 1440 0 0 0.3 0.3 {}
T {wire load estimate, ~200 um} 240 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~200 um} 520 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~200 um} 800 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~200 um} 1080 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~200 um} 1360 1610 0 0 0.15 0.15 {}
T {wire load estimate, ~100 um} 1640 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M1 L=1.0 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} 280 260 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 290 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 0 {name=M2 L=1.0 W=2.0 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 560 260 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 600 290 0 1 {name=l7 sig_type=std_logic lab=NS}
C {lab_pin.sym} 600 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 260 0 0 {name=R1 W=1.41 L=23.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=NS}
C {lab_pin.sym} 860 290 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 260 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 260 0 0 {name=M3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l12 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1120 260 0 0 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1160 230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 260 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 260 0 0 {name=M4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 290 0 1 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1400 260 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1440 230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 260 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 520 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 490 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 520 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l24 sig_type=std_logic lab=X}
C {lab_pin.sym} 560 520 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 600 550 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 520 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 520 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l28 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 520 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 550 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 490 0 1 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1120 520 0 0 {name=l33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1160 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 520 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 550 0 1 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 520 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1440 490 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 520 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l40 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1680 520 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 490 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 520 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 1 {name=l44 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1960 520 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2000 550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 490 0 1 {name=l48 sig_type=std_logic lab=X}
C {lab_pin.sym} 2240 520 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2280 550 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 520 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=M13 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l52 sig_type=std_logic lab=IB_VCO}
C {lab_pin.sym} 280 780 0 0 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 750 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 780 0 0 {name=M14 L=1 W=4 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 810 0 1 {name=l56 sig_type=std_logic lab=IB_CML}
C {lab_pin.sym} 560 780 0 0 {name=l57 sig_type=std_logic lab=PG}
C {lab_pin.sym} 600 750 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 780 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 780 0 0 {name=M15 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 810 0 1 {name=l60 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 840 780 0 0 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 880 750 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 780 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 300 1040 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1010 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1070 0 1 {name=l65 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 1040 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 580 1040 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 1010 0 1 {name=l67 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 1070 0 1 {name=l68 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 560 1040 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 1040 0 0 {name=R4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 1010 0 1 {name=l70 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 1070 0 1 {name=l71 sig_type=std_logic lab=D3}
C {lab_pin.sym} 840 1040 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 1040 0 0 {name=R5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1010 0 1 {name=l73 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1140 1070 0 1 {name=l74 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1120 1040 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1040 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 1 {name=l76 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1400 1040 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1440 1070 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1040 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=M17 L=5.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 1 {name=l80 sig_type=std_logic lab=TU}
C {lab_pin.sym} 1680 1040 0 0 {name=l81 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1720 1070 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1040 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1040 0 0 {name=M18 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l84 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1960 1040 0 0 {name=l85 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2000 1070 0 1 {name=l86 sig_type=std_logic lab=TU}
C {lab_pin.sym} 2000 1040 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 1040 0 0 {name=M19 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1010 0 1 {name=l88 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2240 1040 0 0 {name=l89 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2280 1070 0 1 {name=l90 sig_type=std_logic lab=TU}
C {lab_pin.sym} 2280 1040 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 1040 0 0 {name=M20 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 1070 0 1 {name=l92 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2520 1040 0 0 {name=l93 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2560 1010 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 1040 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 1040 0 0 {name=M21 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2840 1070 0 1 {name=l96 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2800 1040 0 0 {name=l97 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2840 1010 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 1040 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1040 0 0 {name=C1 model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 1010 0 1 {name=l100 sig_type=std_logic lab=GU}
C {lab_pin.sym} 3100 1070 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3380 1040 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 1070 0 1 {name=l102 sig_type=std_logic lab=GU}
C {lab_pin.sym} 3360 1040 0 0 {name=l103 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3400 1010 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 1040 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=M23 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l106 sig_type=std_logic lab=VR}
C {lab_pin.sym} 280 1300 0 0 {name=l107 sig_type=std_logic lab=GU}
C {lab_pin.sym} 320 1270 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1300 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 580 1300 0 0 {name=R6 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 1270 0 1 {name=l110 sig_type=std_logic lab=VR}
C {lab_pin.sym} 580 1330 0 1 {name=l111 sig_type=std_logic lab=RU1}
C {lab_pin.sym} 560 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 1300 0 0 {name=R7 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 1270 0 1 {name=l113 sig_type=std_logic lab=RU1}
C {lab_pin.sym} 860 1330 0 1 {name=l114 sig_type=std_logic lab=RU2}
C {lab_pin.sym} 840 1300 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 1300 0 0 {name=R8 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1270 0 1 {name=l116 sig_type=std_logic lab=RU2}
C {lab_pin.sym} 1140 1330 0 1 {name=l117 sig_type=std_logic lab=RU3}
C {lab_pin.sym} 1120 1300 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 1300 0 0 {name=R9 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1270 0 1 {name=l119 sig_type=std_logic lab=RU3}
C {lab_pin.sym} 1420 1330 0 1 {name=l120 sig_type=std_logic lab=RU4}
C {lab_pin.sym} 1400 1300 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 1300 0 0 {name=R10 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1270 0 1 {name=l122 sig_type=std_logic lab=RU4}
C {lab_pin.sym} 1700 1330 0 1 {name=l123 sig_type=std_logic lab=RU5}
C {lab_pin.sym} 1680 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 1300 0 0 {name=R11 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1270 0 1 {name=l125 sig_type=std_logic lab=RU5}
C {lab_pin.sym} 1980 1330 0 1 {name=l126 sig_type=std_logic lab=RU6}
C {lab_pin.sym} 1960 1300 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2260 1300 0 0 {name=R12 W=1.41 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2260 1270 0 1 {name=l128 sig_type=std_logic lab=RU6}
C {lab_pin.sym} 2260 1330 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 1300 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 1300 0 0 {name=M24 L=2 W=3.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 1330 0 1 {name=l131 sig_type=std_logic lab=IU_CP}
C {lab_pin.sym} 2520 1300 0 0 {name=l132 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2560 1270 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 1300 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 1300 0 0 {name=M25 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2840 1330 0 1 {name=l135 sig_type=std_logic lab=IU_VF}
C {lab_pin.sym} 2800 1300 0 0 {name=l136 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2840 1270 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 1300 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {capa.sym} 300 1560 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1530 0 1 {name=l139 sig_type=std_logic lab=IB_VCO}
C {lab_pin.sym} 300 1590 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 580 1560 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 580 1530 0 1 {name=l141 sig_type=std_logic lab=IB_CML}
C {lab_pin.sym} 580 1590 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 860 1560 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 860 1530 0 1 {name=l143 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 860 1590 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1560 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 1530 0 1 {name=l145 sig_type=std_logic lab=IU_CP}
C {lab_pin.sym} 1140 1590 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 1420 1560 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 1530 0 1 {name=l147 sig_type=std_logic lab=IU_VF}
C {lab_pin.sym} 1420 1590 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 1700 1560 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 1530 0 1 {name=l149 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 1590 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {opin.sym} -200 120 0 0 {name=p4 lab=IB_VCO}
C {opin.sym} -200 160 0 0 {name=p5 lab=IB_CML}
C {opin.sym} -200 200 0 0 {name=p6 lab=IB_BUF}
C {opin.sym} -200 240 0 0 {name=p7 lab=IU_CP}
C {opin.sym} -200 280 0 0 {name=p8 lab=IU_VF}
C {capa.sym} 1980 1560 0 0 {name=CW7 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1980 1530 0 1 {name=l151 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1980 1590 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {wire load estimate, ~150 um: gate line of the beta multiplier top and the three oscillator, divider and buffer outputs} 2020 1610 0 0 0.15 0.15 {}
C {capa.sym} 2260 1560 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2260 1530 0 1 {name=l153 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2260 1590 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um: gate line of the beta multiplier foot and the start-up sense device} 2300 1610 0 0 0.15 0.15 {}
C {capa.sym} 2540 1560 0 0 {name=CW9 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2540 1530 0 1 {name=l155 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2540 1590 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {wire load estimate, ~100 um: gate line from the unit-current loop to the pump and vforce outputs} 2580 1610 0 0 0.15 0.15 {}
C {capa.sym} 2820 1560 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2820 1530 0 1 {name=l157 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2820 1590 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um: divider tap to the unit-current amplifier input} 2860 1610 0 0 0.15 0.15 {}
C {capa.sym} 3100 1560 0 0 {name=CW11 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3100 1530 0 1 {name=l159 sig_type=std_logic lab=VR}
C {lab_pin.sym} 3100 1590 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {wire load estimate, ~50 um: top of the unit-current string to the amplifier input} 3140 1610 0 0 0.15 0.15 {}
T {The ladder taps D1, D3, DB and RU1 to RU6 join neighbouring resistors only, shorter than a cell, so they carry no estimate.} -40 1680 0 0 0.15 0.15 {}
