jerstat OTA offset in each input-pair region, 5 Mohm cell

.include spice/jerstat.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp jerstat

* supply and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 1g

* cell
rsolution ce re 54
cline re vss 85f
cdouble re we 432p
rcharge re we 5meg
vwe we 0 {vdd/2}

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p

* code pins through 1 kohm, bits decoded from the swept code
vcode code 0 0
bbit0 drive0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 drive1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 drive2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 drive3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 drive4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 drive5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbit6 drive6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bbit7 drive7 0 v = v(vdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* reltol 1e-4 because the default stops Newton up to 1 mV from the answer.
* trtol 70 keeps the truncation tolerance of the transient operating point at its default.
.option reltol=1e-4 trtol=70

.control
set num_threads=1
* The operating point comes from a 100 us transient at full supply. The DC
* solver can settle on an unstable state of the class-AB loop (both output
* devices on) that no start-up reaches.
optran 0 0 0 0.2u 100u 0
save v(re) v(xdut.vdac)

* code 0, p-pair alone
alter vcode dc = 0
op
let low = (v(re) - v(xdut.vdac)) * 1000
echo "vos_low_mv = $&low"

* code 255, n-pair alone
alter vcode dc = 255
op
let high = (v(re) - v(xdut.vdac)) * 1000
echo "vos_high_mv = $&high"
.endc

.end
