* exvalo_inv_1 inverter, hand-written
.subckt exvalo_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends exvalo_inv_1
