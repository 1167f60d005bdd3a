* Tank coil: pi model, 1.2 nH differential, 3.0 ohm series (Q = 10 at 4.0 GHz), 40 fF to VSS at each end

.subckt coil TP TN VSS
LP TP SP 0.6n
RP SP CT 1.5
RN CT SN 1.5
LN SN TN 0.6n
CP TP VSS 40f
CN TN VSS 40f
.ends coil
