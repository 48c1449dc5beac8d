* fill_1: current between the rails
Vsupply vpwr 0 {vdd}
Xdut 0 0 vpwr vpwr fill_1

.control
op
let rail_current_na = abs(i(Vsupply)) * 1e9
echo "rail_current_na = $&rail_current_na"
.endc
.end
