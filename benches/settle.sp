jerstat 16-LSB steps into the 5 Mohm and the 6 kohm cell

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

* code pins through 1 kohm, 2 ns edges
* codes 0, 16 at 10 us, 0 at 30 us, 120 at 50 us, 136 at 70 us, 120 at 90 us,
* 239 at 110 us, 255 at 130 us, 239 at 150 us, 64 at 170 us, 80 at 190 us, 64 at 210 us
vbit0 drive0 0 pwl(0 0 110u 0 110.002u {vdd} 170u {vdd} 170.002u 0)
vbit1 drive1 0 pwl(0 0 110u 0 110.002u {vdd} 170u {vdd} 170.002u 0)
vbit2 drive2 0 pwl(0 0 110u 0 110.002u {vdd} 170u {vdd} 170.002u 0)
vbit3 drive3 0 pwl(0 0 50u 0 50.002u {vdd} 170u {vdd} 170.002u 0)
vbit4 drive4 0 pwl(0 0 10u 0 10.002u {vdd} 30u {vdd} 30.002u 0 50u 0 50.002u {vdd} 70u {vdd} 70.002u 0
+ 90u 0 90.002u {vdd} 110u {vdd} 110.002u 0 130u 0 130.002u {vdd} 150u {vdd} 150.002u 0 190u 0 190.002u {vdd}
+ 210u {vdd} 210.002u 0)
vbit5 drive5 0 pwl(0 0 50u 0 50.002u {vdd} 70u {vdd} 70.002u 0 90u 0 90.002u {vdd} 170u {vdd} 170.002u 0)
vbit6 drive6 0 pwl(0 0 50u 0 50.002u {vdd} 70u {vdd} 70.002u 0 90u 0 90.002u {vdd})
vbit7 drive7 0 pwl(0 0 70u 0 70.002u {vdd} 90u {vdd} 90.002u 0 110u 0 110.002u {vdd} 170u {vdd} 170.002u 0)
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

.control
set num_threads=1
* The operating point comes from a 100 us transient at full supply. The DC
* solver can settle on an unstable state of the class-AB loop (both output
* devices on) that no start-up reaches.
optran 0 0 0 0.2u 100u 0
save v(re) v(vdd)
let worst = 0
let steepest = 0

* edges measured in each cell; the others only move to the next start code
foreach cell 5000000 6000
  alter rcharge = $cell
  if $cell = 6000
    set edges = ( 10 30 130 150 )
    tran 10n 170u 0 200n
  else
    set edges = ( 10 30 70 90 130 150 190 210 )
    tran 10n 230u 0 200n
  end

  let lsb = v(vdd)[0] / 313
  let band = lsb / 2
  foreach edge $edges
    let start = $edge * 1e-6
    let stop = start + 19.9e-6
    meas tran target find v(re) at=stop
    let error = abs(v(re) - target)
    meas tran exit when error=band cross=last from=start to=stop
    let settle = (exit - start) * 1e6
    echo "t_settle_us_rct$cell[0]_at$edge = $&settle"
    if settle > worst
      let worst = settle
    end
  end

  let slope = abs(deriv(v(re))) * 1e-6
  meas tran slew max slope from=5u
  if slew > steepest
    let steepest = slew
  end
end

echo "t_settle_us = $&worst"
echo "slew_max_v_per_us = $&steepest"
.endc

.end
