* Oscillator: vco_core with its coil

.include coil.spice

.subckt vco VDD VSS TP TN VCTRL B3 B2 B1 B0 IB
XCORE VDD VSS TP TN VCTRL B3 B2 B1 B0 IB vco_core
XCOIL TP TN VSS coil
.ends vco
