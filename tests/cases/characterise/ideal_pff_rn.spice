* ideal pulsed latch with an active-low reset RN and an inverted output QN, its ports in another order
.subckt ideal_pff_rn Q QN VSS D RN CLK VDD
* window timer: charges for 1 ns to VDD/2 while CLK is high, empties at once while it is low
B2 VSS ckd I = (v(CLK) > v(VDD)/2) ? ((v(ckd) < v(VDD)) ? 0.5e-3*v(VDD) : 0) : -0.1*v(ckd)
C2 ckd VSS 1p
* RN low pulls Q to VSS whatever CLK does
B1 VSS Q I = (v(RN) < v(VDD)/2) ? -2.5e-3*v(Q) : (((v(CLK) > v(VDD)/2) && (v(ckd) < v(VDD)/2)) ? 2.5e-3*(v(D) - v(Q)) : 0)
C1 Q VSS 0.749p
B3 VSS QN I = 1e-3*(v(VDD) - v(Q) - v(QN))
C3 QN VSS 10f
.ends
