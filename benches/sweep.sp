jerstat code sweep into the 5 Mohm cell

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

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, code k from
* first + k hold to first + (k + 1) hold
.param first = 100u
.param hold = 11u
.csparam first = {first}
.csparam hold = {hold}
vbit0 drive0 0 pulse(0 {vdd} {first + hold} 2n 2n {hold - 2n} {2 * hold})
vbit1 drive1 0 pulse(0 {vdd} {first + 2 * hold} 2n 2n {2 * hold - 2n} {4 * hold})
vbit2 drive2 0 pulse(0 {vdd} {first + 4 * hold} 2n 2n {4 * hold - 2n} {8 * hold})
vbit3 drive3 0 pulse(0 {vdd} {first + 8 * hold} 2n 2n {8 * hold - 2n} {16 * hold})
vbit4 drive4 0 pulse(0 {vdd} {first + 16 * hold} 2n 2n {16 * hold - 2n} {32 * hold})
vbit5 drive5 0 pulse(0 {vdd} {first + 32 * hold} 2n 2n {32 * hold - 2n} {64 * hold})
vbit6 drive6 0 pulse(0 {vdd} {first + 64 * hold} 2n 2n {64 * hold - 2n} {128 * hold})
vbit7 drive7 0 pulse(0 {vdd} {first + 128 * hold} 2n 2n {128 * hold - 2n} {256 * hold})
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* A DC sweep of this netlist falls back to gmin stepping at every code, so the
* codes are stepped in a transient that starts from a 10 us power-up ramp rather
* than an operating point. RE is sampled 50 ns before each code's end. The hold
* of 11 us is 4.6 time constants of the loop at its slowest (67 kHz at ss_hot),
* which settles a 1-LSB step to 0.01 LSB. The sign-off bench sets each corner's
* own hold in place of this one.
* Only the 5 Mohm cell is swept here. The move into the 6 kohm cell is read on
* the OTA's fixture, because vdac and inn are gates and the tree carries no DC
* current, so the core takes no part in it.
* reltol 1e-4 because the default stops Newton up to 1 mV early, a false DNL of 0.2 LSB.
* trtol 70 keeps the truncation tolerance, which scales with reltol, at its default.
* Gear takes 11% fewer Newton iterations than the trapezoidal rule here. The first 16 codes at
* tt read within 2 uV of it, but at the major carry to code 128, whose charge kick is still
* settling at the end of the hold, the two differ by about 60 uV (0.01 LSB).
* The maximum step stays at 0.5 us. At 1 us Gear misses the loop's ringing after each code
* edge, and RE read up to 56 uV (0.010 LSB) off at tt and 33 uV (0.006 LSB) at ss_hot,
* against 0.005 LSB allowed for a setting that saves time.
.option klu reltol=1e-4 trtol=70 method=gear

.control
set num_threads=1
save v(re) v(vdd)
let light = vector(256)
let supplies = vector(256)
let codes = vector(256)
let stop = first + 256 * hold
tran 0.1u $&stop 0 0.5u uic

let k = 0
while k < 256
  let when = first + (k + 1) * hold - 50e-9
  unlet level
  unlet supply
  meas tran level find v(re) at=when
  meas tran supply find v(vdd) at=when
  let light[k] = level
  let supplies[k] = supply
  let codes[k] = k
  let k = k + 1
end

* one row a code, for the extractor
setplot new
let code = codes
let re = light
let vdd = supplies
setscale code
set wr_vecnames
set wr_singlescale
wrdata sweep.txt code re vdd
rusage all
.endc

.end
