ifamp isolation at each output from a coherent 1 GHz tone, enabled minus disabled tone bin
.param ibias=91u vicm=0.68 cload=50f vtone=1m
xdut inp inm outp outm en enb ibias vdd 0 ifamp
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
vcm cm 0 {vicm}
vin in 0 dc 0 sin(0 {vtone} 1e9)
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
set wr_singlescale
set wr_vecnames

* A residual 50 to 70 dB under the tone rides on the 0.9 V output level,
* so the tolerances sit far under the defaults and the step is held to
* 5 ps (200 points a period). A 10 mV tone reads 110 dB on the clean core
* from third-order terms alone, while 1 mV reads its .ac value of 126 dB.
option reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-18

* enabled, 10 ns to settle, then 5 periods
tran 5p 15n 10n 5p
linearize v(outp) v(outm)
wrdata enabled.txt v(outp) v(outm)

* disabled
alter een gain=0
alter eenb gain=1
tran 5p 15n 10n 5p
linearize v(outp) v(outm)
wrdata disabled.txt v(outp) v(outm)
.endc
.end
