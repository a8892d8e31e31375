exvalo_tap supply current at the corner's supply

* tap alone between the supplies
Vdd vdd 0 {vdd}
Xtap vdd 0 exvalo_tap

.control
op
let tap_current_na = abs(i(Vdd)) * 1e9
print tap_current_na
.endc
.end
