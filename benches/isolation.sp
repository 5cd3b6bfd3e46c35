ifamp isolation at each output, enabled minus disabled gain over 0.5 to 2 GHz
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
ac lin 16 0.5e9 2e9
let enabled_p = db(v(outp))
let enabled_m = db(v(outm))
set enabled = $curplot

* disabled
alter een gain=0
alter eenb gain=1
ac lin 16 0.5e9 2e9
let outp_db = vecmin({$enabled}.enabled_p - db(v(outp)))
let outm_db = vecmin({$enabled}.enabled_m - db(v(outm)))
echo "outp_db = $&outp_db"
echo "outm_db = $&outm_db"

* the tone of isolation_tran, the sixth point of the sweep
let disabled_p = db(v(outp))
let disabled_m = db(v(outm))
let outp_1ghz_db = {$enabled}.enabled_p[5] - disabled_p[5]
let outm_1ghz_db = {$enabled}.enabled_m[5] - disabled_m[5]
echo "outp_1ghz_db = $&outp_1ghz_db"
echo "outm_1ghz_db = $&outm_1ghz_db"
.endc
.end
