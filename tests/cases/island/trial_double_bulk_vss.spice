* the isolated NMOS's bulk said to be VSS
.subckt cusp_island_double VBN VDD VSS ISO_D ISO_G ISO_S
XN1 ISO_D ISO_G ISO_S VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
.ends
