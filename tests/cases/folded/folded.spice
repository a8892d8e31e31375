* folded inverter whose devices need two fingers each, hand-written test case for the folder and placer
.subckt folded A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
.ends folded
