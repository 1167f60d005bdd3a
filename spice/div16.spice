* Loop divider: CML divide-by-2, level converter, TSPC divide-by-8

.subckt div16 VDD VSS INP INN IB FB
xdiv2 VDD VSS INP INN D2P D2N IB div2_cml
xconv VDD VSS D2P D2N C2 cml2cmos
xff1 VDD VSS C2 Q4 Q4B tspc_div2
xff2 VDD VSS Q4 Q8 Q8B tspc_div2
xff3 VDD VSS Q8 Q16 Q16B tspc_div2
* FB reaches its receiver with about the edge REF has at its pad, so both receivers delay alike
xdrv VDD VSS Q16 FB fbdrv
* wire load estimate, ~100 um to the detector and the logic
CW1 FB VSS 10f
.ends div16
