exvalo_tap supply current at the corner's supply

* Magic extracts the tap as its ties and their wiring capacitance, so a
* sound tap draws no DC current here. A tap whose layout joins VDD to VSS,
* or leaves a device behind, reads far above the limit.

* tap alone between the supplies
Vdd vdd 0 {vdd}
Xtap vdd 0 exvalo_tap

.control
op
let tap_current_na = abs(i(Vdd)) * 1e9
print tap_current_na
.endc
.end
