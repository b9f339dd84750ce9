cml-to-cmos converter powered down: bias off, pon low, inputs pulled to vdd
vsup vdd 0 {vdd}
vbias vbn 0 0
vpon pon 0 0
vinp inp 0 {vdd}
vinn inn 0 {vdd}

xc2c inp inn clkdiv vbn pon vdd 0 c2c
* controller clock pin, wire and comparator clock
cload clkdiv 0 35f

.options method=gear reltol=1e-4
.control
save v(clkdiv) i(vsup)
tran 0.1n 200n
meas tran idd avg i(vsup) from=190n to=200n
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
let clkdiv_v = v(clkdiv)[length(v(clkdiv)) - 1]
echo "clkdiv_v = $&clkdiv_v"
.endc
.end
