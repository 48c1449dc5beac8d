* xor2_1: delay from B to X with A low, 5 fF load
Xdut a b 0 0 vpwr vpwr x xor2_1
Vpwr vpwr 0 {vdd}
Va a 0 0
Vb b 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Cload x 0 5f

.control
set num_threads=1
tran 1p 8n
meas tran half find v(vpwr) at=0.5n
let half = half / 2
meas tran rise trig v(b) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall trig v(b) val=$&half fall=1 targ v(x) val=$&half fall=1
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
let balance = max(rise, fall) / min(rise, fall)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "balance = $&balance"
.endc
.end
