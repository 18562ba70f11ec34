jerstat DAC core alone, vdac at every code, selects from the code buffer, the OTA as its load

.include spice/codebuf.spice
.include spice/bias.spice
.include spice/ota.spice

* The core has a supply of its own here, so that the string current can be read.
xbuffer vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en b0 b1 b2 b3 b4 b5 b6 b7 bn0
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 test test_n codebuf
xdac core_vdd vss b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdac dac

* the OTA following vdac into the cell, as in the macro
xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss vdac re ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota
rsolution ce re 54
cline re vss 85f
cdouble re we 432p
rcharge re we 5meg

* supplies and bias
vvdd vdd 0 pwl(0 0 10u {vdd})
vcore core_vdd 0 pwl(0 0 10u {vdd})
vvss vss 0 0
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 1g
vwe we 0 pwl(0 0 10u {vdd/2})

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, code k from 30 us + k T
* to 30 us + (k + 1) T, T = hold
.param hold = 3u
.csparam hold = {hold}
vbit0 drive0 0 pulse(0 {vdd} {30u + 1 * hold} 2n 2n {1 * hold - 2n} {2 * hold})
vbit1 drive1 0 pulse(0 {vdd} {30u + 2 * hold} 2n 2n {2 * hold - 2n} {4 * hold})
vbit2 drive2 0 pulse(0 {vdd} {30u + 4 * hold} 2n 2n {4 * hold - 2n} {8 * hold})
vbit3 drive3 0 pulse(0 {vdd} {30u + 8 * hold} 2n 2n {8 * hold - 2n} {16 * hold})
vbit4 drive4 0 pulse(0 {vdd} {30u + 16 * hold} 2n 2n {16 * hold - 2n} {32 * hold})
vbit5 drive5 0 pulse(0 {vdd} {30u + 32 * hold} 2n 2n {32 * hold - 2n} {64 * hold})
vbit6 drive6 0 pulse(0 {vdd} {30u + 64 * hold} 2n 2n {64 * hold - 2n} {128 * hold})
vbit7 drive7 0 pulse(0 {vdd} {30u + 128 * hold} 2n 2n {128 * hold - 2n} {256 * hold})
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* Each code is read at the end of a 3 us hold. A major carry (127 to 128) kicks vdac through the
* OTA's input capacitance while the loop recovers, which left up to 0.65 LSB at 1 us and 0.02 LSB
* at 3 us at tt. Only vdac is read, so the loop need not settle further.
* reltol 1e-4 because the default stops Newton up to 1 mV early; trtol 70 keeps the truncation
* tolerance, which scales with reltol, at its default. Device bypass saves a quarter of the time
* here, because most of the tree's 1,020 devices sit still at each code change.
.option klu reltol=1e-4 trtol=70 bypass=1

.control
set num_threads=1

* The circuit is rebuilt once before the first analysis, which then runs faster with
* the same results (see the note on a reset before the first analysis).
reset

save v(vdac) v(vdd) i(vcore)
let levels = vector(256)
let supplies = vector(256)
let codes = vector(256)
let stop = 30e-6 + 256 * hold
tran 0.1u $&stop 0 1u uic

meas tran core_a find i(vcore) at=29.95u
let string_ua = -core_a * 1e6
echo "string_current_ua = $&string_ua"

let k = 0
while k < 256
  let when = 30e-6 + (k + 1) * hold - 50e-9
  unlet level
  unlet supply
  meas tran level find v(vdac) at=when
  meas tran supply find v(vdd) at=when
  let levels[k] = level
  let supplies[k] = supply
  let codes[k] = k
  let k = k + 1
end

* one row a code, for the extractor
setplot new
let code = codes
let vdac = levels
let vdd = supplies
setscale code
set wr_vecnames
set wr_singlescale
wrdata core.txt code vdac vdd
rusage all
.endc

.end
