* cusp_isotap_1: isolated p-well tap, double height, VBN on Metal2
* The island's junctions are not extracted, so the cell holds no device.
.subckt cusp_isotap_1 VBN VDD VSS
.ends cusp_isotap_1
