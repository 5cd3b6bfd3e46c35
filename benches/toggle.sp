ifamp toggle of EN and ENB, common mode after each edge, switching of the cascode gates, turn-off with ENB skewed, gain at 1 GHz in four states
.param ibias=91u vicm=0.68 cload=50f
* A gate net that overshoots its level by 4 mV holds far less charge than
* the default chgtol of 1e-14 C, and the step control would pass over it.
.options reltol=1e-4 chgtol=1e-16
xdut inp inm outp outm en enb ibias vdd 0 ifamp
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
vcm cm 0 {vicm}
vin in 0 dc 10m ac 1
ep inp cm in 0 0.5
em inm cm in 0 -0.5
c1 outp 0 {cload}
c2 outm 0 {cload}

* EN and ENB switch with 100 ps edges centred on 2, 152, 302, 452 and 602 ns:
* disabled, enabled, disabled with ENB 100 ps early, enabled, and disabled
* with ENB 100 ps late. Each state is held 150 ns, because a gate net behind
* 200 kOhm takes about 75 ns to come within 4 mV of its level.
vlogic_en logic_en 0 dc 1 pwl(0 1 1.95n 1 2.05n 0 151.95n 0 152.05n 1 301.95n 1 302.05n 0 451.95n 0 452.05n 1 601.95n 1 602.05n 0)
vlogic_enb logic_enb 0 dc 0 pwl(0 0 1.95n 0 2.05n 1 151.95n 1 152.05n 0 301.85n 0 301.95n 1 451.95n 1 452.05n 0 602.05n 0 602.15n 1)
een en 0 logic_en 0 {vdd}
eenb enb 0 logic_enb 0 {vdd}

.control
set num_threads=1

* toggle, read by benches/toggle.py
* The turn-off time runs from the EN edge until the differential output,
* with 10 mV held across the input, falls to 10 % of its swing (t_off of an
* RF switch, 50 % of control to 10 % of RF). With ENB late, EN and ENB are
* both low for the skew and the block keeps its full gain, so the skew adds
* to the turn-off time. With ENB early, both are high and the gain falls to
* about a third before EN falls.
tran 10p 752n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata toggle.txt v(en) v(enb) v(xdut.eno) v(xdut.enbo) v(outp) v(outm)

* differential gain at 1 GHz in each state
alter vin dc=0
alter vlogic_en dc=1
alter vlogic_enb dc=0
ac lin 1 1e9 1e9
let gain = db(v(outp) - v(outm))
echo "gain_enabled_db = $&gain"
alter vlogic_en dc=0
alter vlogic_enb dc=1
ac lin 1 1e9 1e9
let gain = db(v(outp) - v(outm))
echo "gain_disabled_db = $&gain"
alter vlogic_en dc=0
alter vlogic_enb dc=0
ac lin 1 1e9 1e9
let gain = db(v(outp) - v(outm))
echo "gain_both_low_db = $&gain"
alter vlogic_en dc=1
alter vlogic_enb dc=1
ac lin 1 1e9 1e9
let gain = db(v(outp) - v(outm))
echo "gain_both_high_db = $&gain"
.endc
.end
