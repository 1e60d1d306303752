* cusp_rppff_1: replica-path pulse-triggered flip-flop
.subckt cusp_rppff_1 CLK D Q VDD VSS

* clock input stage
XP0 ckb CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN0 ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 cki ckb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 cki ckb VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1

* replica of the latch path: transmission gate and storage inverter, opened by the pulse
XN20 cki p r VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XP20 cki pb r VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XP21 rb r VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN21 rb r VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1

* replica load: the output inverter's gates as on the storage node, and a reset while CLK is low
XP23 VDD r VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN23 VSS r VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN22 r ckb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* keeper: holds r high while CLK stays high after the pulse, where nothing else drives it
XP24 r rb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* pulse AND: nand of the clock and the inverted replica, then an inverter
XP5 pb cki VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP6 pb rb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN5 pb rb n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN6 n1 cki VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 p pb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN7 p pb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* data input
XP8 dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN8 dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* transmission gate
XN9 dn p x VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XP9 dn pb x VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1

* storage inverter
XP10 xs x VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN10 xs x VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1

* feedback tri-state, on while p is low; clocked devices at the rails
XP12 f1 p VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP11 x xs f1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN11 x xs f2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN12 f2 pb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* output
XP13 Q x VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN13 Q x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.ends
