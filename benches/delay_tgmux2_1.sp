* tgmux2_1: delay from A0 to X with S low, 5 fF load
Xdut a0 a1 s 0 0 vpwr vpwr x tgmux2_1
Vpwr vpwr 0 {vdd}
Vs s 0 0
Va1 a1 0 0
Va0 a0 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Cload x 0 5f

.control
set num_threads=1
tran 1p 8n
meas tran half find v(vpwr) at=0.5n
let half = half / 2
meas tran rise trig v(a0) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall trig v(a0) val=$&half fall=1 targ v(x) val=$&half fall=1
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
let balance = max(rise, fall) / min(rise, fall)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "balance = $&balance"
.endc
.end
