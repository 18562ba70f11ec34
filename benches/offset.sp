jerstat OTA offset in each input-pair region, 5 Mohm cell

.include spice/jerstat.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp jerstat

* supply and bias
vvdd vdd 0 pwl(0 0 10u {vdd})
vvss vss 0 0
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 1g

* cell
rsolution ce re 54
cline re vss 85f
cdouble re we 432p
rcharge re we 5meg
vwe we 0 pwl(0 0 10u {vdd/2})

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, code 255 from 100 us
vbit0 drive0 0 pwl(0 0 100u 0 100.002u {vdd})
vbit1 drive1 0 pwl(0 0 100u 0 100.002u {vdd})
vbit2 drive2 0 pwl(0 0 100u 0 100.002u {vdd})
vbit3 drive3 0 pwl(0 0 100u 0 100.002u {vdd})
vbit4 drive4 0 pwl(0 0 100u 0 100.002u {vdd})
vbit5 drive5 0 pwl(0 0 100u 0 100.002u {vdd})
vbit6 drive6 0 pwl(0 0 100u 0 100.002u {vdd})
vbit7 drive7 0 pwl(0 0 100u 0 100.002u {vdd})
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* The DC solver, and at times its transient fallback, fails on this netlist, so
* the bench starts with a 10 us power-up ramp and takes each offset 100 us after
* its code is set.
* reltol 1e-4 because the default stops Newton up to 1 mV from the answer.
* trtol 70 keeps the truncation tolerance, which scales with reltol, at its default.
.option reltol=1e-4 trtol=70

.control
set num_threads=1
save v(re) v(xdut.vdac)
tran 0.1u 200u 0 0.5u uic

* code 0, p-pair alone
meas tran re_low find v(re) at=99.9u
meas tran tap_low find v(xdut.vdac) at=99.9u
let low = (re_low - tap_low) * 1000
echo "vos_low_mv = $&low"

* code 255, n-pair alone
meas tran re_high find v(re) at=199.9u
meas tran tap_high find v(xdut.vdac) at=199.9u
let high = (re_high - tap_high) * 1000
echo "vos_high_mv = $&high"
.endc

.end
