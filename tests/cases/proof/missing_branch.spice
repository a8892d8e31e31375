* missing_branch: and2 without its pass branch A -> ~B, hand-written bad case for the proof
* function X = A & B
.subckt and2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XMN_not_A not_A A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_A not_A A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_not_B not_B B VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_B not_B B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMP_X_1 not_X A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_X_1 not_X not_A VDD VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMN_X X not_X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP_X X not_X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends and2
