* mux2 test case: two transmission gates into one output pin
* Y is not A where S is high and not B where S is low. The two pass pairs
* share Y, an output pin, and their gates cross between the pairs; the data
* and not_S come from inverters, so that each input pin drives gates only.
.subckt mux2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
XMN_not_S not_S S VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_S not_S S VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_not_A not_A A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_A not_A A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_not_B not_B B VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_not_B not_B B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_A Y S not_A VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_A Y not_S not_A VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMN_B Y not_S not_B VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
XMP_B Y S not_B VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ends mux2
