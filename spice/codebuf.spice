* select driver
.subckt codebuf_driver vdd vss in true comp

* input inverter
* Every pfet here is l=0.5. At l=0.15 an off pfet leaks 0.55 uA (w=3) with 1.98 V across it at ff_hot.
* 1/3 keeps the edge into the output stages' 9.5 um2 of gate near 3 ns
xn1 inverted in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* true select
* The heaviest select, b3, carries 558 um2 of tree gate (about 5 pF), so w=3 at 342 uA/um
* (VGS 1.62 V, ss_cold L=0.15 table) keeps its edges near 10 ns
xn2 true inverted vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 20 uA/um at VSG 1.62 V, ss_cold L=0.5 table, so six times the nfet width
xp2 true inverted vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=17.16 ps=17.16

* complement select
* Driven from the true select to save a stage. The skew is one edge, a few ns.
xn3 comp true vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 comp true vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=17.16 ps=17.16
.ends codebuf_driver

.subckt codebuf vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en
+ b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 test test_n

* code bits
xbit0 vdd vss code0 b0 bn0 codebuf_driver
xbit1 vdd vss code1 b1 bn1 codebuf_driver
xbit2 vdd vss code2 b2 bn2 codebuf_driver
xbit3 vdd vss code3 b3 bn3 codebuf_driver
xbit4 vdd vss code4 b4 bn4 codebuf_driver
xbit5 vdd vss code5 b5 bn5 codebuf_driver
xbit6 vdd vss code6 b6 bn6 codebuf_driver
xbit7 vdd vss code7 b7 bn7 codebuf_driver

* test mode
xtest vdd vss test_en test test_n codebuf_driver
.ends codebuf
