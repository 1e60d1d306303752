* Rows that do not close on Metal1 alone, for the jumper tests
* Each row is placed gate column by gate column, XPi over XNi.

* Needs two jumpers. Seed 1 draws clean, seed 4 leaves a notch beside a via pad.
.subckt crossed A VDD VSS
XP0 VDD D B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 A A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 B A C VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 VSS A B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 C C A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 B D A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 A D C VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 A A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 C B B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN4 VSS A C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

* With seed 2 a jumper of C lands on its own pin bar
.subckt own_bar C D VDD VSS
XP0 A C B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 D A A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 B B A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 A D B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 A C C VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 B B C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 C B B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 C A D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 B D D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN4 D C C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

* With seed 2 both jumpers of D land in neighbouring columns
.subckt twin C D VDD VSS
XP0 B C D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 A C C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 D A A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 C D A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 A D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 A D D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 VDD A A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN3 D C C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 A A B VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN4 C A D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
