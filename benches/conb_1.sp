* conb_1: output resistance of HI and LO
Xdut 0 0 vpwr vpwr hi lo conb_1
Vpwr vpwr 0 {vdd}
Ihi hi 0 0
Ilo vpwr lo 0

.control
set num_threads=1
* Draw 10 uA from HI, then push 10 uA into LO, and take each slope
dc ihi 0 10u 10u
let hi_resistance_kohm = (v(hi)[0] - v(hi)[1]) / 10u / 1000
echo "hi_resistance_kohm = $&hi_resistance_kohm"
dc ilo 0 10u 10u
let lo_resistance_kohm = (v(lo)[1] - v(lo)[0]) / 10u / 1000
echo "lo_resistance_kohm = $&lo_resistance_kohm"
.endc
.end
