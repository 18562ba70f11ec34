jerstat loop gain at codes 0, 128 and 255 into both cells and the dummy electrode

* the top level with the OTA's inverting input brought out, so that the loop can be broken there
.include spice/jerstat_probed.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp fb inn jerstat_probed

* Tian probe as two ports of one S-parameter analysis, so that both injections share one
* operating point: port 1 in series from fb to inn, port 2 from inn to ground. A port keeps its
* 50 ohm reference at DC too, so port 2 reaches inn through 1 F, which only adds to Z22.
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

* code and test_en pins through 1 kohm from plain sources at supply levels, which the control
* block sets for each case
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
vbit5 drive5 0 0
vbit6 drive6 0 0
vbit7 drive7 0 0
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
* KLU, because the extracted core makes the matrix too large for the default solver. Every
* pin is driven by a plain source: with behavioural sources that read a node, KLU missed the
* operating point at ss_cold.
.option keepopinfo klu
.csparam supply_level = {vdd}

.control
set num_threads=1

* The circuit is rebuilt once before the first analysis, which then runs faster with
* the same results (see the note on a reset before the first analysis).
reset

let pm_worst = 360
let unregulated = 0
let fu_worst = 1e12

* cells: 1 is 5 Mohm, 2 is 6 kohm, 3 is the dummy electrode with both pads open
foreach cell 1 2 3
  foreach code 0 128 255
    * Each case takes its operating point from the DC solver. Its stepping once
    * settled on an unstable state of the class-AB loop with both output devices
    * on, so the operating point kept with the analysis is checked below. ngspice's
    * transient operating point hung at the cold corners (see the note on transient
    * operating points). The solver starts every case from its junction guess,
    * whatever the case before left, so there is no reset between cases (4 s each),
    * and each case sets every element that another case changes.
    let bit = 0
    while bit < 8
      let level = supply_level * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
      alter vbit$&bit dc = $&level
      let bit = bit + 1
    end
    if $cell = 3
      alter vtest dc = $&supply_level
      alter rsolution = 1e12
      alter rpad = 1e12
    else
      alter vtest dc = 0
      alter rsolution = 54
      alter rpad = 1m
    end
    if $cell = 2
      alter rcharge = 6k
    else
      alter rcharge = 5meg
    end

    sp dec 20 10 100meg
    set loop_plot = $curplot
    setplot previous
    let regulation_mv = abs(v(inn) - v(xdut.vdac)) * 1000
    if regulation_mv > 10
      let unregulated = unregulated + 1
      echo "unregulated operating point, cell $cell code $code: $&regulation_mv mV"
    end
    setplot $loop_plot

    * voltage injection (port 1 driven, port 2 open) and current injection (port 1
    * shorted, port 2 driven) from the impedance matrix
    let tv = (z_1_1 - z_2_1) / z_2_1
    let ti = z_1_2 / (z_1_1 - z_1_2)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)

    * meas crashes on the complex frequency scale of an sp plot, so a real copy is the scale
    let hertz = real(frequency)
    setscale hertz
    meas sp fu when loop_mag=1 fall=1
    meas sp phase_fu find loop_phase at=fu
    let pm = 180 + phase_fu
    let fu_khz = fu / 1000
    echo "pm_deg_cell$cell[0]_code$code = $&pm"
    echo "fu_khz_cell$cell[0]_code$code = $&fu_khz"
    if pm < pm_worst
      let pm_worst = pm
    end
    if $cell < 3
      if fu_khz < fu_worst
        let fu_worst = fu_khz
      end
    end
  end
end

* no phase margin from an operating point that is not the regulated one
if unregulated = 0
  echo "pm_min_deg = $&pm_worst"
end
echo "fu_cell_min_khz = $&fu_worst"
rusage all
.endc

.end
