* exvalo_tap well and substrate tie, hand-written
.subckt exvalo_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends exvalo_tap
