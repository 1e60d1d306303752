* Rows whose middle cut is crossed by six nets where five Metal1 levels are free
* Each row is placed gate column by gate column, XPi over XNi, gates A to F and back.
* The devices are wide enough that no poly strap passes them.

* The pin bar of A can sit far from the crossing
.subckt crowded A VDD VSS
XP0 VDD A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN0 VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 VDD B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 VSS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 VDD C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 VSS C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 VDD D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 VSS D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 VDD E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 VSS E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP5 VDD F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 VSS F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 VDD F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 VSS F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 VDD E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN7 VSS E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP8 VDD D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN8 VSS D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP9 VDD C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN9 VSS C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP10 VDD B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN10 VSS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP11 VDD A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN11 VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

* The pin bar of F can only sit over the crossing
.subckt crowded_pin F VDD VSS
XP0 VDD A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN0 VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 VDD B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 VSS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 VDD C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 VSS C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 VDD D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 VSS D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 VDD E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 VSS E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP5 VDD F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 VSS F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 VDD F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 VSS F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 VDD E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN7 VSS E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP8 VDD D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN8 VSS D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP9 VDD C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN9 VSS C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP10 VDD B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN10 VSS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP11 VDD A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN11 VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

* Narrow devices let poly straps pass under and over them, so this row closes on Metal1
.subckt open A VDD VSS
XP0 VDD A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 VSS A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 VDD B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 VSS B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 VDD C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 VSS C VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 VDD D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 VSS D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 VDD E VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN4 VSS E VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP5 VDD F VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN5 VSS F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6 VDD F VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN6 VSS F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP7 VDD E VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN7 VSS E VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP8 VDD D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN8 VSS D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP9 VDD C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN9 VSS C VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 VDD B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN10 VSS B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 VDD A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN11 VSS A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
