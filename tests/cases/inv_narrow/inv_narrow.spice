* inv_narrow inverter at the synthesiser's internal widths, hand-written
.subckt inv_narrow A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ends inv_narrow
