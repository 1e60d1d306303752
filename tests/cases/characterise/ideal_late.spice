* ideal flip-flop that captures late: a D change inside a 0.3 ns window after the CLK edge lets Q follow D 1.2 ns later
.subckt ideal_late CLK D Q VDD VSS
* window timer: charges for 0.3 ns to VDD/2 while CLK is high, empties at once while it is low
B2 VSS ckd I = (v(CLK) > v(VDD)/2) ? ((v(ckd) < v(VDD)) ? 1.6666667e-3*v(VDD) : 0) : -0.1*v(ckd)
C2 ckd VSS 1p
* late timer: starts where D differs from Q inside the window, runs on once started, reaches VDD/2 1.2 ns later
B4 VSS tk I = (v(CLK) > v(VDD)/2) ? (((((v(ckd) < v(VDD)/2) && (abs(v(D) - v(Q)) > v(VDD)/2)) || (v(tk) > 0.01*v(VDD))) && (v(tk) < v(VDD))) ? 4.1666667e-4*v(VDD) : 0) : -0.1*v(tk)
C4 tk VSS 1p
* Q follows D with 40 ps once the late timer has run out, while CLK is high
B1 VSS Q I = ((v(CLK) > v(VDD)/2) && (v(tk) > v(VDD)/2)) ? 2.5e-3*(v(D) - v(Q)) : 0
C1 Q VSS 0.1p
.ends
