* ideal pulsed latch: Q follows D through 2.5 mS into 0.749 pF plus its load, from the CLK edge to 1 ns after it
.subckt ideal_pff CLK D Q VDD VSS
* window timer: charges for 1 ns to VDD/2 while CLK is high, empties at once while it is low
B2 VSS ckd I = (v(CLK) > v(VDD)/2) ? ((v(ckd) < v(VDD)) ? 0.5e-3*v(VDD) : 0) : -0.1*v(ckd)
C2 ckd VSS 1p
B1 VSS Q I = ((v(CLK) > v(VDD)/2) && (v(ckd) < v(VDD)/2)) ? 2.5e-3*(v(D) - v(Q)) : 0
C1 Q VSS 0.749p
.ends
