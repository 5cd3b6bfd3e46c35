ifamp gain at 1 GHz against ifamp_plain, the same stage with one unswitched cascode a side
.param ibias=91u vicm=0.68 cload=50f
xdut inp inm outp outm en enb ibias vdd 0 ifamp
xplain inp inm plainp plainm plainbias vdd 0 ifamp_plain
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
ibplain vdd plainbias {ibias}
vcm cm 0 {vicm}
vin in 0 dc 0 ac 1
ep inp cm in 0 0.5
em inm cm in 0 -0.5
een en 0 vdd 0 1
eenb enb 0 vdd 0 0
c1 outp 0 {cload}
c2 outm 0 {cload}
c3 plainp 0 {cload}
c4 plainm 0 {cload}

.control
set num_threads=1
ac lin 1 1e9 1e9
let gain_loss_db = db(v(plainp) - v(plainm)) - db(v(outp) - v(outm))
echo "gain_loss_db = $&gain_loss_db"
.endc
.end
