* nand2 two-input NAND, hand-written test case for the placer and router
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMNA Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends nand2
