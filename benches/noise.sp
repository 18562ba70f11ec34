jerstat RE noise at code 128, 5 Mohm cell

.include spice/jerstat.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp jerstat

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
vwe we 0 {vdd/2} ac 1

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p

* code pins through 1 kohm, bits decoded from the swept code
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

* KLU breaks .noise. The noise analysis keeps its operating point for the regulation check.
.option sparse keepopinfo

.control
set num_threads=1

* The circuit is rebuilt once before the first analysis, which then runs faster with
* the same results (see the note on a reset before the first analysis).
reset

* The operating point comes from the DC solver. Its stepping once settled on an
* unstable state of the class-AB loop with both output devices on, so the noise
* analysis's own operating point is checked before its figure is printed.
* ngspice's transient operating point hung at the cold corners (see the note on
* transient operating points). The check's vector is made before the analysis, in the
* constant plot: one made in the operating point's plot is not seen from the noise plot,
* where the test would then pass silently.
let regulation_mv = 0
alter vcode dc = 128
noise v(re) vwe lin 1 1k 1k 1
set noise_plot = $curplot
setplot previous
let regulation_mv = abs(v(re) - v(xdut.vdac)) * 1000
setplot $noise_plot
let density = onoise_spectrum * 1e9

* no noise figure from an operating point that is not the regulated one
if regulation_mv > 10
  echo "unregulated operating point: $&regulation_mv mV"
else
  echo "vn_1k_nv = $&density"
  print all > noise_at_1k.txt
end
rusage all
.endc

.end
