* Divide-by-4: two TSPC toggle stages

.subckt div4 VDD VSS IN OUT
xff1 VDD VSS IN Q2 Q2B tspc_div2
xff2 VDD VSS Q2 OUT OUTB tspc_div2
.ends div4
