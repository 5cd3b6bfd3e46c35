1:3 mirror ratio at the tail's current a unit, both drains at one voltage
.param iunit=88u
xdut da db 0 0 mirror_1to3_babb_f2
iin 0 dain {iunit}
vda dain da 0
edb db 0 da 0 1
.control
op
let ratio_error = abs(-i(edb) / (3 * i(vda)) - 1) * 100
echo "ratio_error_pct = $&ratio_error"
.endc
.end
