jerstat OTA as a follower over the input common-mode range, 5 Mohm cell

.include spice/bias.spice

xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss inp re ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota

* supply and bias, ramped up in 10 us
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

* input from 0.15 V to VDD - 0.15 V through the tree's path resistance, held at the low end
* until 60 us, then ramped in 1 ms
vsweep fraction 0 pwl(0 0 60u 0 1060u 1)
bsource source 0 v = 0.15 + v(fraction) * (v(vdd) - 0.3)
rpath source inp 60k
cpath inp vss 0.5p

* pair currents
* Copies of the schematic's pair devices, driven from the OTA's own nets through
* ideal sources, read the pair currents. The extracted OTA's devices are
* renumbered and cannot be probed, and the copies load nothing.
bcopy_inp copy_inp 0 v = v(inp)
bcopy_inn copy_inn 0 v = v(re)
bcopy_common_n copy_common_n 0 v = v(xota.common_n)
bcopy_common_p copy_common_p 0 v = v(xota.common_p)
bcopy_top_right copy_top_right 0 v = v(xota.fold_top_right)
bcopy_top_left copy_top_left 0 v = v(xota.fold_top_left)
bcopy_bottom_right copy_bottom_right 0 v = v(xota.fold_bottom_right)
bcopy_bottom_left copy_bottom_left 0 v = v(xota.fold_bottom_left)
vmeter_n_plus copy_top_right meter_n_plus 0
vmeter_n_minus copy_top_left meter_n_minus 0
vmeter_p_plus copy_bottom_right meter_p_plus 0
vmeter_p_minus copy_bottom_left meter_p_minus 0
xcopy_n_plus meter_n_plus copy_inp copy_common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_n_minus meter_n_minus copy_inn copy_common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_p_plus meter_p_plus copy_inp copy_common_p copy_common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcopy_p_minus meter_p_minus copy_inn copy_common_p copy_common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* A DC sweep falls back to gmin stepping at every point here (about 1,000 Newton iterations a
* point), so the input is ramped slowly in a transient instead, 30 times cheaper. The 1 ms ramp
* reads the overlap 3 mV to 7 mV narrower than the DC sweep did (722 against 725 mV at tt, 267
* against 274 mV at ss_cold). A ramp up and down read the same at tt, so that is not lag.
.control
set num_threads=1
save v(inp) v(re) v(fraction) i(vmeter_n_plus) i(vmeter_n_minus) i(vmeter_p_plus) i(vmeter_p_minus)
tran 1u 1060u 0 1u uic

* pair currents, not tail currents: an idle tail still carries the steered current
let npair = abs(i(vmeter_n_plus)) + abs(i(vmeter_n_minus))
let ppair = abs(i(vmeter_p_plus)) + abs(i(vmeter_p_minus))
meas tran n_top max npair from=60u to=1060u
meas tran p_top max ppair from=60u to=1060u
let nshare = npair / n_top
let pshare = ppair / p_top
meas tran n_on_v find v(inp) when nshare=0.5 rise=1 from=60u
meas tran p_off_v find v(inp) when pshare=0.5 fall=1 from=60u
let overlap = (p_off_v - n_on_v) * 1000
echo "overlap_mv = $&overlap"

let follow = abs(v(re) - v(inp)) * 1000
meas tran worst max follow from=60u to=1060u
echo "follower_error_max_mv = $&worst"
rusage all
.endc

.end
