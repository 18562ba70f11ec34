jerstat OTA as a follower over the input common-mode range, 5 Mohm cell

xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss inp re ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota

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

* input from 0.15 V to VDD - 0.15 V through the tree's path resistance
vsweep fraction 0 0
bsource source 0 v = 0.15 + v(fraction) * (v(vdd) - 0.3)
rpath source inp 60k
cpath inp vss 0.5p

.control
set num_threads=1
save v(inp) v(re) @m.xota.xpair_n_plus.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xpair_n_minus.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xota.xpair_p_plus.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xpair_p_minus.msky130_fd_pr__pfet_01v8_lvt[id]
dc vsweep 0 1 0.004

* pair currents, not tail currents: an idle tail still carries the steered current
let npair = abs(@m.xota.xpair_n_plus.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xota.xpair_n_minus.msky130_fd_pr__nfet_01v8_lvt[id])
let ppair = abs(@m.xota.xpair_p_plus.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xota.xpair_p_minus.msky130_fd_pr__pfet_01v8_lvt[id])
let nshare = npair / vecmax(npair)
let pshare = ppair / vecmax(ppair)
meas dc n_on_v find v(inp) when nshare=0.5 rise=1
meas dc p_off_v find v(inp) when pshare=0.5 fall=1
let overlap = (p_off_v - n_on_v) * 1000
echo "overlap_mv = $&overlap"

let follow = abs(v(re) - v(inp)) * 1000
let worst = vecmax(follow)
echo "follower_error_max_mv = $&worst"
.endc

.end
