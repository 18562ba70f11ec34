jerstat load regulation, 5 Mohm then 6 kohm cell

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

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, code k from 100 us + k T
* to 100 us + (k + 1) T, T = 6 us
vbit0 drive0 0 pulse(0 {vdd} 106u 2n 2n 5.998u 12u)
vbit1 drive1 0 pulse(0 {vdd} 112u 2n 2n 11.998u 24u)
vbit2 drive2 0 pulse(0 {vdd} 124u 2n 2n 23.998u 48u)
vbit3 drive3 0 pulse(0 {vdd} 148u 2n 2n 47.998u 96u)
vbit4 drive4 0 pulse(0 {vdd} 196u 2n 2n 95.998u 192u)
vbit5 drive5 0 pulse(0 {vdd} 292u 2n 2n 191.998u 384u)
vbit6 drive6 0 pulse(0 {vdd} 484u 2n 2n 383.998u 768u)
vbit7 drive7 0 pulse(0 {vdd} 868u 2n 2n 767.998u 1536u)
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* A DC sweep of this netlist falls back to gmin stepping at every code, about
* 10 s a point, so the codes are stepped in a transient instead, which starts
* with a 10 us power-up ramp rather than an operating point. Each code is
* sampled just before the next edge, when the loop has settled.
* reltol 1e-4 because the default stops Newton up to 1 mV early, half the load row.
* trtol 70 keeps the truncation tolerance, which scales with reltol, at its default.
.option klu reltol=1e-4 trtol=70

.control
set num_threads=1
save v(re)
let light = vector(256)
let heavy = vector(256)

foreach cell 5000000 6000
  alter rcharge = $cell
  tran 0.1u 1636u 0 0.5u uic
  let k = 0
  while k < 256
    let when = 100e-6 + (k + 1) * 6e-6 - 50e-9
    meas tran level find v(re) at=when
    if $cell = 6000
      let heavy[k] = level
    else
      let light[k] = level
    end
    let k = k + 1
  end
end

let shift = abs(heavy - light) * 1000
let worst = vecmax(shift)
echo "shift_max_mv = $&worst"
.endc

.end
