* A row for hand-made routes at the Metal2 clearances
* The long gate XP1/XN1 sets the distance from the pin bar on the first three columns
* to a wire that starts on the next column: 600 nm with L = 1.21 um, 595 nm with 1.20 um.

.subckt gap600 A B VDD VSS
XP0 A A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 A A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 VDD B B VDD sg13_lv_pmos w=0.42u l=1.21u ng=1 m=1
XN1 VSS B B VSS sg13_lv_nmos w=0.42u l=1.21u ng=1 m=1
XP2 B A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 B A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 VDD B A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 VSS B A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

.subckt gap595 A B VDD VSS
XP0 A A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 A A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 VDD B B VDD sg13_lv_pmos w=0.42u l=1.20u ng=1 m=1
XN1 VSS B B VSS sg13_lv_nmos w=0.42u l=1.20u ng=1 m=1
XP2 B A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 B A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 VDD B A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 VSS B A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
