* cusp_cgpff_1: clock-gated adaptive pulse-triggered flip-flop
.subckt cusp_cgpff_1 CLK D Q VDD VSS

* clock input stage
XP0 ckb CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 ckb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 cki ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 cki ckb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* window delay: ckd is the clock inverted and delayed
XP2 d1 cki VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN2 d1 cki VSS VSS sg13_lv_nmos w=0.20u l=0.30u ng=1 m=1
XP3 d2 d1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN3 d2 d1 VSS VSS sg13_lv_nmos w=0.20u l=0.30u ng=1 m=1
XP4 ckd d2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN4 ckd d2 VSS VSS sg13_lv_nmos w=0.20u l=0.30u ng=1 m=1

* gating node K: precharged while CLK is low, discharged in the window only where D differs from Q.
* XN35 parts K from the data branches, so once the window closes they share no charge with K.
XP30 K cki VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN34 K cki w1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN35 w1 ckd m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN30 m D a1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN31 a1 x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN32 m dn a2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN33 a2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* keeper: the inverter gives the gated clock, its weak PMOS holds K high
XP36 gclk K VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN36 gclk K VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP37 K gclk VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1

* K otherwise floats low after a pulse while CLK stays high. XN37 holds it low through XN34,
* so the hold lets go when CLK falls and the precharge has nothing to fight.
XN37 w1 gclk VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* replica of the latch path: transmission gate and storage inverter, opened by the pulse
XN20 gclk p r VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XP20 gclk pb r VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XP21 rb r VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN21 rb r VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1

* replica load: the output inverter's gates as on the storage node, and a reset while K is high
XP23 VDD r VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN23 VSS r VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN22 r K VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* replica keeper: holds r high while CLK stays high after the pulse, where nothing else drives it
XP38 r rb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* pulse AND: nand of the gated clock and the inverted replica, then an inverter
XP5 pb gclk VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP6 pb rb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN6 pb gclk n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 n1 rb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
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
XP13 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN13 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends
