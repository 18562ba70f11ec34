jerstat loop gain at codes 0, 128 and 255 into both cells and the dummy electrode, written for the datasheet

* jerstat wired as in spice/jerstat.spice, with the OTA's inverting input brought
* out so that the loop can be broken there
.subckt jerstat_probed vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp fb inn

* code and test selects
xbuffer vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en b0 b1 b2 b3 b4 b5 b6 b7 bn0
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 test test_n codebuf

* string and tree
xstring vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70
+ t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94
+ t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114
+ t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132 t133
+ t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152
+ t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171
+ t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190
+ t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209
+ t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227 t228
+ t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246 t247
+ t248 t249 t250 t251 t252 t253 t254 t255 string256
xtree vdd vss b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33
+ t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81
+ t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104
+ t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 t128 t129 t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142
+ t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161
+ t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180
+ t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199
+ t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218
+ t219 t220 t221 t222 t223 t224 t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237
+ t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 vdac
+ dectree

* potentiostat amplifier, output straight to the CE pad
xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss vdac inn ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota

* RE sense, dummy electrode and test pin
xmux vdd vss test test_n re ce fb tp testmux

* pad routes, wire estimates
cce_wire ce vss 60f
cre_wire re vss 60f
.ends jerstat_probed

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp fb inn jerstat_probed

* Tian probe: series source from fb to inn, current injected into inn
vprobe inn fb dc 0 ac 1
iprobe 0 inn dc 0 ac 0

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

* code pins through 1 kohm, bits decoded from the code
vcode code 0 0
vtest test_drive 0 0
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
btest test_level 0 v = v(vdd) * v(test_drive)
rtest test_level test_en 1k

* keep each analysis's operating point for the regulation check
.option keepopinfo

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let pm_worst = 360
let unregulated = 0
let fu_worst = 1e12

* cells: 1 is 5 Mohm, 2 is 6 kohm, 3 is the dummy electrode with both pads open
foreach cell 1 2 3
  foreach code 0 128 255
    foreach injection 1 0
      * Each analysis takes its operating point from the DC solver, which then
      * starts from the same reset state every time. Its stepping once settled on
      * an unstable state of the class-AB loop with both output devices on, so the
      * operating point kept with the voltage injection is checked below. ngspice's
      * transient operating point hung at the cold corners (see the note on
      * transient operating points).
      reset
      if $cell = 3
        alter vtest dc = 1
        alter rsolution = 1e12
        alter rpad = 1e12
      end
      if $cell = 2
        alter rcharge = 6k
      end
      alter vcode dc = $code

      * voltage injection, then current injection
      if $injection = 1
        alter @vprobe[acmag] = 1
        alter @iprobe[acmag] = 0
        ac dec 20 10 100meg
        let tv = -v(fb) / v(inn)
        set voltage_plot = $curplot
        setplot previous
        let regulation_mv = abs(v(inn) - v(xdut.vdac)) * 1000
        if regulation_mv > 10
          let unregulated = unregulated + 1
          echo "unregulated operating point, cell $cell code $code: $&regulation_mv mV"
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
    wrdata loop_cell$cell[0]_code$code[0].txt loop_mag loop_phase
    meas ac fu when loop_mag=1 fall=1
    meas ac phase_fu find loop_phase at=fu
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
