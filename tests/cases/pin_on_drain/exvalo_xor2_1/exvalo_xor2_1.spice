* exvalo_xor2_1 pin_on_drain: hand-written bad case; the source of XMN_X_1 takes pin B instead of the literal true_B, which exvalo prove and exvalo char must refuse
* function X = A ^ B
.subckt exvalo_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XMN_not_A not_A A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_A not_A A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_not_B not_B B VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_B not_B B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_true_B true_B not_B VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_true_B true_B not_B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_X_1 not_X A B VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_X_1 not_X not_A true_B VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_X_2 not_X not_A not_B VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_X_2 not_X A not_B VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_X X not_X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP_X X not_X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends exvalo_xor2_1
