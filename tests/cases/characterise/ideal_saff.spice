* ideal sense-amplifier flip-flop: S integrates D - VDD/2 for 0.2 ns after the CLK edge, then regenerates with 50 ps
.subckt ideal_saff CLK D Q VDD VSS
* window timer: charges for 0.2 ns to VDD/2 while CLK is high, empties at once while it is low
B2 VSS ckd I = (v(CLK) > v(VDD)/2) ? ((v(ckd) < v(VDD)) ? 2.5e-3*v(VDD) : 0) : -0.1*v(ckd)
C2 ckd VSS 1p
* S: equalised while CLK is low, integrates 1/ns * (D - VDD/2) in the window, regenerates after it
B1 VSS s I = (v(CLK) > v(VDD)/2) ? ((v(ckd) < v(VDD)/2) ? 1e-3*(v(D) - v(VDD)/2) : ((v(s) > 0 && v(s) < v(VDD)) ? 0.02*(v(s) - v(VDD)/2) : 0)) : 0.1*(v(VDD)/2 - v(s))
C1 s VSS 1p
* Q moves to the side of S, with 2 ps, once S is 0.4 VDD off the middle; it holds otherwise
B3 VSS Q I = (abs(v(s) - v(VDD)/2) > 0.4*v(VDD)) ? 0.05*((v(s) > v(VDD)/2 ? v(VDD) : 0) - v(Q)) : 0
C3 Q VSS 0.1p
.ends
