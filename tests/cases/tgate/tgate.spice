* tgate transmission gate with its control and data inverters, hand-written test case for the placer and router
.subckt tgate A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
XMN_not_S not_S S VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_S not_S S VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_not_A not_A A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_A not_A A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_pass Y S not_A VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_pass Y not_S not_A VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ends tgate
