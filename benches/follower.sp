jerstat OTA alone as a unity follower, loop gain at codes 0, 128 and 255 into three loads

.include spice/bias.spice

xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss inp inn ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota

* Tian probe: series source from the sensed node to inn, current injected into inn
vprobe inn sense dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* supply and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 1g

* input at the code's tap voltage through the tree's path resistance
vcode code 0 0
btap tap 0 v = v(vdd) * (29 + v(code)) / 313
rpath tap inp 60k
cpath inp vss 0.5p

* load: 54 ohm of solution, then the cell or 20 pF
rsolution ce sense 54
cline sense vss 85f
cdouble sense we 432p
rcharge sense we 5meg
vwe we 0 {vdd/2}
cplain sense vss 20p

* keep each analysis's operating point for the regulation check
.option keepopinfo

.control
set num_threads=1
let pm_worst = 360
let unregulated = 0

* loads: 1 is the 5 Mohm cell, 2 the 6 kohm cell, 3 is 20 pF alone
foreach load 1 2 3
  foreach code 0 128 255
    foreach injection 1 0
      * Each analysis takes its operating point from the DC solver, which then
      * starts from the same reset state every time. Its stepping once settled on
      * an unstable state of the class-AB loop with both output devices on, so the
      * operating point kept with the voltage injection is checked below. ngspice's
      * transient operating point hung at the cold corners (see the note on
      * transient operating points).
      reset
      if $load = 2
        alter rcharge = 6k
      end
      if $load = 3
        alter cdouble = 1f
        alter rcharge = 1e12
      else
        alter cplain = 1f
      end
      alter vcode dc = $code

      * voltage injection, then current injection
      if $injection = 1
        alter @vprobe[acmag] = 1
        alter @iprobe[acmag] = 0
        ac dec 20 10 100meg
        let tv = -v(sense) / v(inn)
        set voltage_plot = $curplot
        setplot previous
        let regulation_mv = abs(v(inn) - v(inp)) * 1000
        if regulation_mv > 10
          let unregulated = unregulated + 1
          echo "unregulated operating point, load $load code $code: $&regulation_mv mV"
        end
        setplot $voltage_plot
      else
        alter @vprobe[acmag] = 0
        alter @iprobe[acmag] = 1
        ac dec 20 10 100meg
        let ti = i(vprobe) / (1 - i(vprobe))
      end
    end

    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac fu when loop_mag=1 fall=1
    meas ac phase_fu find loop_phase at=fu
    let pm = 180 + phase_fu
    let fu_khz = fu / 1000
    echo "pm_deg_load$load[0]_code$code = $&pm"
    echo "fu_khz_load$load[0]_code$code = $&fu_khz"
    if pm < pm_worst
      let pm_worst = pm
    end
  end
end

* no phase margin from an operating point that is not the regulated one
if unregulated = 0
  echo "pm_min_deg = $&pm_worst"
end
rusage all
.endc

.end
