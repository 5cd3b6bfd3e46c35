ABBA/BAAB pair offset with an ideal tail current and equal ideal loads
.param itail=400u rload=2k vicm=0.75
xdut da db ga gb s 0 pair_abba_baab_f2
vdd vdd 0 {vdd}
r1 vdd da {rload}
r2 vdd db {rload}
itail s 0 {itail}
vcm cm 0 {vicm}
vid id 0 0
ep ga cm id 0 0.5
em gb cm id 0 -0.5
.control
dc vid -5m 5m 10u
let vout = v(da) - v(db)
meas dc vos when vout=0
let offset = abs(vos) * 1e3
echo "offset_mv = $&offset"
.endc
.end
