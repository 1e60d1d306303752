* Reader cases: one subcircuit a case, each broken in one place

.subckt good A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos
+ w=420n l=130n ng=1 m=1
.ends

.subckt unknown_model A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1 m=1
.ends

.subckt resistor A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
R1 Y VSS 10k
.ends

.subckt short_line A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS sg13_lv_nmos
.ends

.subckt bare_word A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u 0.13u ng=1 m=1
.ends

.subckt bad_value A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42um l=0.13u ng=1 m=1
.ends

.subckt no_length A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u ng=1 m=1
.ends

.subckt two_fingers A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=2 m=1
.ends

.subckt two_multipliers A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=2
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

.subckt named_twice A Y VDD VSS
XN Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

.subckt no_ends A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
