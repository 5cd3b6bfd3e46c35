ifamp enabled differential gain at 1 GHz and its upper -3 dB frequency against the 100 MHz gain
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

* gain at 1 GHz
ac lin 1 1e9 1e9
let gain_db = db(v(outp) - v(outm))
echo "gain_db = $&gain_db"

* -3 dB point against the first point of the sweep, 100 MHz
ac dec 50 1e8 2e10
let gain = db(v(outp) - v(outm))
let hertz = real(frequency)
let edge = gain[0] - 3
let last = length(gain) - 1
let k = 0
while k < last
  if gain[k + 1] < edge
    break
  end
  let k = k + 1
end

* no fall below the edge up to 20 GHz leaves f3db_ghz unprinted, and the run fails
if k < last
  let f3db_ghz = (hertz[k] + (edge - gain[k]) * (hertz[k + 1] - hertz[k]) / (gain[k + 1] - gain[k])) / 1e9
  echo "f3db_ghz = $&f3db_ghz"
end
.endc
.end
