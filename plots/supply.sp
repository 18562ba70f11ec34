jerstat supply current at a full-scale code change, 5 Mohm cell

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

* code pins through 1 kohm, 2 ns edges: code 0 from power-up, 255 at 60 us, 0 at 100 us
vbit0 drive0 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit1 drive1 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit2 drive2 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit3 drive3 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit4 drive4 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit5 drive5 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit6 drive6 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
vbit7 drive7 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
rtest test_en vss 1k

* as the power bench: KLU with no operating point, from a 10 us ramp
.option klu
.control
set num_threads=1
save v(vdd) i(vvdd) v(re)

* The maximum step of 20 ns resolves the slewing OTA. The code buffer's and the tree's
* switching lasts a few ns, and the edges' breakpoints make the steps there shorter still.
tran 1n 140u 0 20n uic
set wr_vecnames
set wr_singlescale
let supply_ma = -i(vvdd) * 1e3
wrdata supply.txt supply_ma v(re) v(vdd)

meas tran idle_a avg i(vvdd) from=50u to=59.9u
let idle_ma = -idle_a * 1e3
echo "idle_ma = $&idle_ma"

* each edge: the peak, the charge above the idle current in its first 100 ns (code buffer
* and tree) and in 30 us (with the OTA charging or discharging the cell)
let extra = -i(vvdd) + idle_a
foreach edge 60 100
  let start = $edge * 1e-6
  let fast = start + 100e-9
  let stop = start + 30e-6
  meas tran peak_a max extra from=start to=stop
  meas tran fast_c integ extra from=start to=fast
  meas tran total_c integ extra from=start to=stop
  let peak_ma = (peak_a - idle_a) * 1e3
  let fast_pc = fast_c * 1e12
  let total_nc = total_c * 1e9
  echo "i_peak_ma_at$edge = $&peak_ma"
  echo "q_fast_pc_at$edge = $&fast_pc"
  echo "q_total_nc_at$edge = $&total_nc"
end
rusage all
.endc

.end
