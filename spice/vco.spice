* Oscillator: vco_core with its swing control and coil

.include coil.spice

.subckt vco VDD VSS TP TN VCTRL B3 B2 B1 B0 IB
XSWING VDD VSS TP TN IB IT swing_ctrl
* slice divider on VDD until a temperature term is sized
XCORE VDD VSS TP TN VCTRL B3 B2 B1 B0 IT VDD vco_core
XCOIL TP TN VSS coil
.ends vco
