ifamp input-referred differential noise density at 1 GHz, enabled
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
een en 0 vdd 0 1
eenb enb 0 vdd 0 0

.control
set num_threads=1

* vin is the differential input, so its input noise is the differential density
noise v(outp, outm) vin lin 1 1e9 1e9
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
