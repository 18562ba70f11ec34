jerstat loop phase margin at code 128 against the double-layer capacitance, two solution resistances

* the top level with the OTA's inverting input brought out, so that the loop can be broken there
.include spice/jerstat_probed.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp fb inn jerstat_probed

* Tian probe as two ports of one S-parameter analysis, as in the stability bench
vprobe inn fb dc 0 portnum 1
vinject inn block dc 0 portnum 2
cblock block 0 1

* supply and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 1g

* cell
rsolution ce cell 54
cline cell vss 85f
cdouble cell we 432p
rcharge cell we 5meg
rpad cell re 1m
vwe we 0 {vdd/2}

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p

* code and test_en pins through 1 kohm from plain sources at supply levels, code 128
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
vbit5 drive5 0 0
vbit6 drive6 0 0
vbit7 drive7 0 {vdd}
rpin0 drive0 code0 1k
rpin1 drive1 code1 1k
rpin2 drive2 code2 1k
rpin3 drive3 code3 1k
rpin4 drive4 code4 1k
rpin5 drive5 code5 1k
rpin6 drive6 code6 1k
rpin7 drive7 code7 1k
vtest test_level 0 0
rtest test_level test_en 1k

* keep each analysis's operating point for the regulation check.
* KLU, as in the stability bench, with every pin on a plain source.
.option keepopinfo klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let regulated = 1

* double-layer capacitance in pF, ten points log spaced from 100 pF to 10 nF and the bench cell's 432 pF
foreach solution 54 1000
  foreach cdl 100 167 278 432 464 774 1292 2154 3594 5995 10000
    let regulated = 1

    * Every case starts from a reset and takes its operating point from the DC
    * solver, as in the stability bench, and the one kept with the analysis must
    * be the regulated state.
    reset
    alter rsolution = $solution
    let capacitance = $cdl * 1e-12
    alter cdouble = $&capacitance

    sp dec 20 10 100meg
    set loop_plot = $curplot
    setplot previous
    let regulation_mv = abs(v(inn) - v(xdut.vdac)) * 1000
    if regulation_mv > 10
      let regulated = 0
      echo "unregulated operating point, solution $solution ohm, cdl $cdl pF: $&regulation_mv mV"
    end
    setplot $loop_plot

    * voltage injection (port 1 driven, port 2 open) and current injection (port 1
    * shorted, port 2 driven) from the impedance matrix
    let tv = (z_1_1 - z_2_1) / z_2_1
    let ti = z_1_2 / (z_1_1 - z_1_2)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    wrdata loop_rs$solution[0]_cdl$cdl[0].txt loop_mag loop_phase

    * meas crashes on the complex frequency scale of an sp plot, so a real copy is the scale
    let hertz = real(frequency)
    setscale hertz
    meas sp fu when loop_mag=1 fall=1
    meas sp phase_fu find loop_phase at=fu
    let pm = 180 + phase_fu
    let fu_khz = fu / 1000
    if regulated = 1
      echo "pm_deg_rs$solution[0]_cdl$cdl[0] = $&pm"
      echo "fu_khz_rs$solution[0]_cdl$cdl[0] = $&fu_khz"
    end
  end
end
rusage all
.endc

.end
