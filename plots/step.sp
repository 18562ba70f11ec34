jerstat 16-LSB steps into the 5 Mohm and the 6 kohm cell, RE written for the datasheet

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

* code pins through 1 kohm, 2 ns edges
* codes 0 from power-up, 16 at 60 us, 0 at 80 us, 120 at 100 us, 136 at 120 us,
* 120 at 140 us, 239 at 160 us, 255 at 180 us, 239 at 200 us, 64 at 220 us,
* 80 at 240 us, 64 at 260 us
vbit0 drive0 0 pwl(0 0 160u 0 160.002u {vdd} 220u {vdd} 220.002u 0)
vbit1 drive1 0 pwl(0 0 160u 0 160.002u {vdd} 220u {vdd} 220.002u 0)
vbit2 drive2 0 pwl(0 0 160u 0 160.002u {vdd} 220u {vdd} 220.002u 0)
vbit3 drive3 0 pwl(0 0 100u 0 100.002u {vdd} 220u {vdd} 220.002u 0)
vbit4 drive4 0 pwl(0 0 60u 0 60.002u {vdd} 80u {vdd} 80.002u 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0
+ 140u 0 140.002u {vdd} 160u {vdd} 160.002u 0 180u 0 180.002u {vdd} 200u {vdd} 200.002u 0 240u 0 240.002u {vdd}
+ 260u {vdd} 260.002u 0)
vbit5 drive5 0 pwl(0 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0 140u 0 140.002u {vdd} 220u {vdd} 220.002u 0)
vbit6 drive6 0 pwl(0 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0 140u 0 140.002u {vdd})
vbit7 drive7 0 pwl(0 0 120u 0 120.002u {vdd} 140u {vdd} 140.002u 0 160u 0 160.002u {vdd} 220u {vdd} 220.002u 0)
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

* rebuilt before the first analysis, as in the sign-off benches
reset

set wr_vecnames
set wr_singlescale
save v(re) v(vdd)
let worst = 0
let steepest = 0

* Each run starts from a 10 us ramp of the supply, the bias and the working
* electrode with no operating point, like the sweep, and holds code 0 until
* 60 us, over twice the slowest start-up measured (21.5 us at ss_cold).
* edges measured in each cell; the others only move to the next start code
foreach cell 5000000 6000
  alter rcharge = $cell
  if $cell = 6000
    set edges = ( 60 80 180 200 )
    tran 10n 220u 0 200n uic
  else
    set edges = ( 60 80 120 140 180 200 240 260 )
    tran 10n 280u 0 200n uic
  end

  wrdata step_rct$cell[0].txt v(re) v(vdd)

  meas tran supply find v(vdd) at=59u
  let lsb = supply / 313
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
  meas tran slew max slope from=55u
  if slew > steepest
    let steepest = slew
  end
end

echo "t_settle_us = $&worst"
echo "slew_max_v_per_us = $&steepest"
rusage all
.endc

.end
