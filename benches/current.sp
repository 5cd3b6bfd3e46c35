ifamp supply current from VDD with the bias branch, enabled and disabled
.param ibias=91u vicm=0.68 cload=50f
xdut inp inm outp outm en enb ibias vdd 0 ifamp
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
vcm cm 0 {vicm}
vin in 0 dc 0 ac 1
ep inp cm in 0 0.5
em inm cm in 0 -0.5
c1 outp 0 {cload}
c2 outm 0 {cload}

* EN and ENB are the supply times their gains, which alter can swap
* without a number for the supply in the control block
een en 0 vdd 0 1
eenb enb 0 vdd 0 0

.control
set num_threads=1

* enabled
op
let enabled_ma = -i(vdd) * 1e3
echo "enabled_ma = $&enabled_ma"

* disabled
alter een gain=0
alter eenb gain=1
op
let disabled_ma = -i(vdd) * 1e3
echo "disabled_ma = $&disabled_ma"
.endc
.end
