jerstat string taps and loop offset for the composite INL, 5 Mohm cell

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
* Code 0 is held from power-up to 100 us, then every 13 us the next code of
* 0 8 24 32 40 44 48 52 54 56 60 64 66 68 72 76 88 104 120 136 152 168 184 192
* 200 204 208 210 212 216 220 224 226 228 232 236 248 255. The ascending order
* keeps every step at 16 codes or less, which settle to 0.01 LSB in the 13 us
* hold at tt, 7.4 time constants of the loop at its slowest code there (91 kHz).
vbit0 short0 0 pwl(0 0 568u 0 568.002u {vdd})
vbit1 short1 0 pwl(0 0 191u 0 191.002u {vdd} 204u {vdd} 204.002u 0 243u 0 243.002u {vdd} 256u {vdd}
+ 256.002u 0 438u 0 438.002u {vdd} 451u {vdd} 451.002u 0 503u 0 503.002u {vdd} 516u {vdd} 516.002u 0
+ 568u 0 568.002u {vdd})
vbit2 short2 0 pwl(0 0 152u 0 152.002u {vdd} 165u {vdd} 165.002u 0 178u 0 178.002u {vdd} 204u {vdd}
+ 204.002u 0 217u 0 217.002u {vdd} 230u {vdd} 230.002u 0 256u 0 256.002u {vdd} 269u {vdd} 269.002u 0
+ 282u 0 282.002u {vdd} 295u {vdd} 295.002u 0 412u 0 412.002u {vdd} 425u {vdd} 425.002u 0 451u 0
+ 451.002u {vdd} 464u {vdd} 464.002u 0 477u 0 477.002u {vdd} 490u {vdd} 490.002u 0 516u 0 516.002u
+ {vdd} 529u {vdd} 529.002u 0 542u 0 542.002u {vdd} 555u {vdd} 555.002u 0 568u 0 568.002u {vdd})
vbit3 short3 0 pwl(0 0 100u 0 100.002u {vdd} 126u {vdd} 126.002u 0 139u 0 139.002u {vdd} 165u {vdd}
+ 165.002u 0 204u 0 204.002u {vdd} 230u {vdd} 230.002u 0 269u 0 269.002u {vdd} 386u {vdd} 386.002u 0
+ 399u 0 399.002u {vdd} 425u {vdd} 425.002u 0 464u 0 464.002u {vdd} 490u {vdd} 490.002u 0 529u 0
+ 529.002u {vdd})
vbit4 short4 0 pwl(0 0 113u 0 113.002u {vdd} 126u {vdd} 126.002u 0 165u 0 165.002u {vdd} 230u {vdd}
+ 230.002u 0 295u 0 295.002u {vdd} 308u {vdd} 308.002u 0 321u 0 321.002u {vdd} 334u {vdd} 334.002u 0
+ 347u 0 347.002u {vdd} 360u {vdd} 360.002u 0 373u 0 373.002u {vdd} 386u {vdd} 386.002u 0 425u 0
+ 425.002u {vdd} 490u {vdd} 490.002u 0 555u 0 555.002u {vdd})
vbit5 short5 0 pwl(0 0 126u 0 126.002u {vdd} 230u {vdd} 230.002u 0 308u 0 308.002u {vdd} 334u {vdd}
+ 334.002u 0 360u 0 360.002u {vdd} 386u {vdd} 386.002u 0 490u 0 490.002u {vdd})
vbit6 short6 0 pwl(0 0 230u 0 230.002u {vdd} 334u {vdd} 334.002u 0 386u 0 386.002u {vdd})
vbit7 short7 0 pwl(0 0 334u 0 334.002u {vdd})
* The full loop of make linearity-check: after the last short-loop code, every
* code from 255 down to 0, 10 us each. These sources sit at 0 V until the
* control block sets them in a run whose seed is full_seed1, full_seed2 or
* full_seed3 (--at full_seed1=N), so CI never runs them.
vfull0 drive0 short0 pulse(0 0 1 2n 2n 1 2)
vfull1 drive1 short1 pulse(0 0 1 2n 2n 1 2)
vfull2 drive2 short2 pulse(0 0 1 2n 2n 1 2)
vfull3 drive3 short3 pulse(0 0 1 2n 2n 1 2)
vfull4 drive4 short4 pulse(0 0 1 2n 2n 1 2)
vfull5 drive5 short5 pulse(0 0 1 2n 2n 1 2)
vfull6 drive6 short6 pulse(0 0 1 2n 2n 1 2)
vfull7 drive7 short7 pulse(0 0 1 2n 2n 1 2)

rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* Like the sweep, this starts from a power-up ramp with uic, because the DC
* solver fails on this netlist (see the notes on the DC code sweep).
* reltol 1e-4 because the default stops Newton up to 1 mV early, a false INL of 0.2 LSB.
* trtol 70 keeps the truncation tolerance, which scales with reltol, at its default.
* Gear, because the trapezoidal rule leaves the string and tree nodes ringing from
* one time point to the next, up to 70 uV on vdac at the end of a hold.
.option klu reltol=1e-4 trtol=70 method=gear

.param full_seed1=0 full_seed2=0 full_seed3=0
.csparam full_seed1={full_seed1}
.csparam full_seed2={full_seed2}
.csparam full_seed3={full_seed3}
.csparam full_low={-vdd}

.control
set num_threads=1
save v(re) v(xdut.vdac) v(vdd)
let k = 0
while k < 256
  save v(xdut.xdac.t$&k)
  let k = k + 1
end

* full loop only for the seeds asked for
let full = 0
if $rndseed = full_seed1 | $rndseed = full_seed2 | $rndseed = full_seed3
  let full = 1
  alter @vfull0[pulse] = [ 0 $&full_low 581u 2n 2n 9.998u 20u ]
  alter @vfull1[pulse] = [ 0 $&full_low 591u 2n 2n 19.998u 40u ]
  alter @vfull2[pulse] = [ 0 $&full_low 611u 2n 2n 39.998u 80u ]
  alter @vfull3[pulse] = [ 0 $&full_low 651u 2n 2n 79.998u 160u ]
  alter @vfull4[pulse] = [ 0 $&full_low 731u 2n 2n 159.998u 320u ]
  alter @vfull5[pulse] = [ 0 $&full_low 891u 2n 2n 319.998u 640u ]
  alter @vfull6[pulse] = [ 0 $&full_low 1211u 2n 2n 639.998u 1280u ]
  alter @vfull7[pulse] = [ 0 $&full_low 1851u 2n 2n 1279.998u 2560u ]
  tran 0.1u 3141u 0 0.5u uic
else
  tran 0.1u 581u 0 0.5u uic
end

* every tap at the end of the code 0 hold
* ngspice rounds a measure to 7 digits, 1 uV at the top of the range, so each
* tap is measured as its difference from VDD (29 + k)/313 in mV instead. Each
* measure is cleared first, so that one that fails leaves no old value behind.
unlet supply
meas tran supply find v(vdd) at=99.95u
let taps = vector(256)
let supplies = vector(256)
let k = 0
while k < 256
  let tap_error = (v(xdut.xdac.t$&k) - v(vdd) * (29 + k) / 313) * 1e3
  unlet tap_error_mv
  meas tran tap_error_mv find tap_error at=99.95u
  let taps[k] = supply * (29 + k) / 313 + tap_error_mv * 1e-3
  let supplies[k] = supply
  let k = k + 1
end

* vdac and RE - vdac at the end of each hold
compose sequence values 0 8 24 32 40 44 48 52 54 56 60 64 66 68 72 76 88 104 120 136 152 168 184 192
+ 200 204 208 210 212 216 220 224 226 228 232 236 248 255
let count = length(sequence)
let selected = vector(count)
let offsets = vector(count)
* RE - vdac in mV for the same reason
let loop_offset = (v(re) - v(xdut.vdac)) * 1e3
let i = 0
while i < count
  let when = 100e-6 + i * 13e-6 - 50e-9
  unlet vdac
  unlet offset_mv
  meas tran vdac find v(xdut.vdac) at=when
  meas tran offset_mv find loop_offset at=when
  let selected[i] = vdac
  let offsets[i] = offset_mv * 1e-3
  let i = i + 1
end

* the same for the full loop
if full
  let full_codes = 255 - vector(256)
  let full_selected = vector(256)
  let full_offsets = vector(256)
  let i = 0
  while i < 256
    let when = 571e-6 + (i + 1) * 10e-6 - 50e-9
    unlet vdac
    unlet offset_mv
    meas tran vdac find v(xdut.vdac) at=when
    meas tran offset_mv find loop_offset at=when
    let full_selected[i] = vdac
    let full_offsets[i] = offset_mv * 1e-3
    let i = i + 1
  end
end

* files for the extractor
set bench_plot = $curplot
set wr_vecnames
set wr_singlescale

setplot new
let code = vector(256)
let tap = {$bench_plot}.taps
let vdd = {$bench_plot}.supplies
setscale code
wrdata taps.txt code tap vdd

setplot new
let code = {$bench_plot}.sequence
let vdac = {$bench_plot}.selected
let offset = {$bench_plot}.offsets
setscale code
wrdata loop.txt code vdac offset

if full
  setplot new
  let code = {$bench_plot}.full_codes
  let vdac = {$bench_plot}.full_selected
  let offset = {$bench_plot}.full_offsets
  setscale code
  wrdata full.txt code vdac offset
end

rusage all
.endc

.end
