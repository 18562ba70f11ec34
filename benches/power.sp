jerstat quiescent power at codes 0, 128 and 255, 5 Mohm cell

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

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, 128 at 60 us, 255 at 90 us
vbit0 drive0 0 pwl(0 0 90u 0 90.002u {vdd})
vbit1 drive1 0 pwl(0 0 90u 0 90.002u {vdd})
vbit2 drive2 0 pwl(0 0 90u 0 90.002u {vdd})
vbit3 drive3 0 pwl(0 0 90u 0 90.002u {vdd})
vbit4 drive4 0 pwl(0 0 90u 0 90.002u {vdd})
vbit5 drive5 0 pwl(0 0 90u 0 90.002u {vdd})
vbit6 drive6 0 pwl(0 0 90u 0 90.002u {vdd})
vbit7 drive7 0 pwl(0 0 60u 0 60.002u {vdd})
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k


* KLU, because the extracted core makes the matrix too large for the default solver. This
* run takes no operating point, which KLU can miss on this netlist.
.option klu
.control
set num_threads=1
save v(vdd) i(vvdd)

* A 10 us ramp of the supply, the bias and the working electrode with no
* operating point, like the sweep. Each code is idle for its last 10 us, from
* 20 us after its edge, and code 0 from 50 us, well after start-up (17 us at tt).
tran 50n 120u 0 200n uic
let worst = 0
foreach window 60 90 120
  let stop = $window * 1e-6
  let begin = stop - 10e-6
  meas tran supply_a avg i(vvdd) from=begin to=stop
  meas tran supply_v avg v(vdd) from=begin to=stop
  let power = -supply_a * supply_v * 1e6
  echo "p_uw_until$window = $&power"
  if power > worst
    let worst = power
  end
end

echo "p_quiescent_uw = $&worst"
rusage all
.endc

.end
