MEESA switch on-resistance against node voltage

vdd vdd 0 {vdd}

* gates fully on
von on 0 {vdd}
voff onb 0 0

* every gate between the swept node and 1 mV above it
vnode node 0 0
ve2 e2_a node 1m
xe2 e2_a node on onb vdd 0 meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
vsteer steer_a node 1m
xsteer steer_a node on onb vdd 0 meesa_tg nw=2 nl=0.5 pw=2 pl=0.5
vaz az_a node 1m
xaz az_a node on onb vdd 0 meesa_tg nw=0.6 nl=0.5 pw=0.42 pl=0.5

* switches that pass O, which reaches 1.2 V at level 1
vo3 o3_a node 1m
xo3 o3_a node on onb vdd 0 meesa_tg nw=1 nl=0.5 pw=2 pl=0.5
vhold hold_a node 1m
xhold hold_a node vdd 0 on onb 0 0 vdd 0 vdd meesa_hold

.control
set num_threads=1
dc vnode 0 1.25 0.01
let e2_r = 1m / -i(ve2)
let steer_r = 1m / -i(vsteer)
let az_r = 1m / -i(vaz)

* worst over the bottom-plate range, 0 to 0.9 V
let plate = v(node) le 0.905
let e2_kohm = vecmax(e2_r * plate) / 1e3
let steer_kohm = vecmax(steer_r * plate) / 1e3
let az_kohm = vecmax(az_r * plate) / 1e3
echo "e2_kohm = $&e2_kohm"
echo "steer_kohm = $&steer_kohm"
echo "az_kohm = $&az_kohm"

* worst over O's range at both levels, 0 to 1.25 V
let o3_kohm = vecmax(1m / -i(vo3)) / 1e3
let hold_kohm = vecmax(1m / -i(vhold)) / 1e3
echo "o3_kohm = $&o3_kohm"
echo "hold_kohm = $&hold_kohm"

* az where X sits
let window = (v(node) ge 0.4) * (v(node) le 0.47)
let az_x_kohm = vecmax(az_r * window) / 1e3
echo "az_x_kohm = $&az_x_kohm"
.endc

.end
