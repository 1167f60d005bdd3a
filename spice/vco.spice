* Oscillator: vco_core with its swing control and coil

.include coil.spice

.subckt vco VDD VSS TP TN VCTRL B3 B2 B1 B0 IB
XSWING VDD VSS TP TN IB IT swing_ctrl
XCORE VDD VSS TP TN VCTRL B3 B2 B1 B0 IT vco_core
XCOIL TP TN VSS coil
.ends vco
