* mux2 test case: two transmission gates into one output pin
* Y is A where S is high and B where S is low. The two pass pairs share Y,
* an output pin, and their gates cross between the pairs; not_S comes from
* an inverter. The router does not finish this cell with its own gate
* contacts, so the generator draws it on the gate contact line.
.subckt mux2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
XMN_not_S not_S S VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_S not_S S VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_A Y S A VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_A Y not_S A VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_B Y not_S B VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_B Y S B VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ends mux2
