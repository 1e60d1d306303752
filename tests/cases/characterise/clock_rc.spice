* RC filters on CLK, whose voltages keep the clock's recent edges
.subckt clock_rc CLK D Q VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1p
R2 n1 n2 10k
C2 n2 VSS 1p
R3 D Q 1k
.ends
