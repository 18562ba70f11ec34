jerstat start-up from a ramped supply and bias, codes 0 and 255, 5 Mohm cell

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

* code pins through 1 kohm, bits follow the supply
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


* KLU, because the extracted core makes the matrix too large for the default solver. This
* run takes no operating point, which KLU can miss on this netlist.
.option klu
.control
set num_threads=1

* The circuit is rebuilt once before the first analysis, which then runs faster with
* the same results (see the note on a reset before the first analysis).
reset

save v(re) v(vdd)
let worst = 0
let valid = 1

foreach code 0 255
  alter vcode dc = $code
  tran 20n 70u 0 200n uic

  * RE must end at its code, or the loop never started and no time is given
  meas tran final find v(re) at=69.9u
  meas tran supply find v(vdd) at=69.9u
  let lsb = supply / 313
  let ideal = supply * (29 + $code) / 313
  let missed = abs(final - ideal) / lsb
  echo "final_error_lsb_code$code = $&missed"
  if missed > 2
    let valid = 0
  end

  let level = 0.9 * supply
  meas tran supplied when v(vdd)=level rise=1
  let error = abs(v(re) - final)
  let band = lsb / 2
  meas tran held when error=band cross=last from=0 to=69.9u
  let start = (held - supplied) * 1e6
  echo "t_start_us_code$code = $&start"
  if start > worst
    let worst = start
  end
end

if valid
  echo "t_start_us = $&worst"
end
rusage all
.endc

.end
