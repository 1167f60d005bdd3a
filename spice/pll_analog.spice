* Analog loop: reference buffer, detector, pump, filter, force, bias, oscillator, dividers and output buffer

.include spice/vco.spice
.include spice/div16.spice
.include spice/div4.spice

.subckt pll_analog VDD VSS EN REF B3 B2 B1 B0 T3 T2 T1 T0 SEL2 SEL1 SEL0 CP_EN CLKOUT PRE CLK FB

* BIAS
xbias VDD VSS EN IB_VCO IB_CML IB_BUF IU_CP IU_VF bias

* REFERENCE AND DETECTOR
xref VDD VSS REF REFI refbuf
* FB through its own receiver, so both detector inputs have the same edge and delay
xfbbuf VDD VSS FB FBI refbuf
xpfd VDD VSS REFI FBI UP UPB DN DNB pfd
xclk VDD VSS REFI CLK div4

* PUMP, FILTER AND FORCE
xcp VDD VSS UP UPB DN DNB CP_EN T3 T2 T1 T0 IU_CP VCTRL cp
xlpf VCTRL VSS lpf
xforce VDD VSS VCTRL SEL2 SEL1 SEL0 IU_VF vforce

* OSCILLATOR AND DIVIDERS
xvco VDD VSS TP TN VCTRL B3 B2 B1 B0 IB_VCO vco
xdiv VDD VSS TP TN IB_CML FB div16
xpre VDD VSS FB PRE div4
xout VDD VSS TP TN CLKOUT IB_BUF outbuf

.ends pll_analog
