* inverter saved in Latin-1
.subckt latin1 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42µ l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
