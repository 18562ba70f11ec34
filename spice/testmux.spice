* jerstat test mux and dummy electrode

.subckt testmux vdd vss test test_n re out fb tp

* RE sense switch, on in normal mode
* its resistance adds to the RE noise, so about 2 kohm at tt (4.1 kohm um at Wp = 2 Wn, tt mid-rail)
* nfet_01v8_lvt L=0.5 beats L=0.15 at ss_cold mid-rail, vth 0.60 V against 0.69 V in the tables
xsense_n fb test_n re vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8_lvt L=0.35 has the lowest vth, 0.58 V at ss_cold against 0.65 V at L=0.5
xsense_p fb test re vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* dummy sense switch, on in test mode
* only an OTA gate behind it, so about 22 kohm at ss_cold is enough
* pfet L=0.5 leaks 40 nA/um at VGS 0 in the ff_hot table, against 255 nA/um at L=0.35
xloop_n fb test dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloop_p fb test_n dummy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA to dummy switch, on in test mode
* about 0.9 kohm at ss_cold mid-rail (10.8 kohm um at Wp = 2 Wn) puts the pole with 20 pF near 8 MHz
xdrive_n dummy test out vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdrive_p dummy test_n out vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* test pin switch, on in test mode
* about 15 kohm at ss_cold mid-rail (21 kohm um at L=0.5), long pfet to cut tp leakage at ff_hot
xpin_n tp test dummy vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpin_p tp test_n dummy vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dummy charge transfer, upper leg
* switches sit at the rails for full gate drive, standard Vt for low leakage (pfet 5e-14 A/um at VGS 0, ff_hot L=0.5 table)
* W=4 here and W=2 below hold either switch near 1% of its 200 kohm leg
xupper_switch upper0 test_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 x 50 kohm at tt
xupper1 upper0 upper1 vss sky130_fd_pr__res_high_po w=0.69 l=105
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.69 l=105
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.69 l=105
xupper4 upper3 dummy vss sky130_fd_pr__res_high_po w=0.69 l=105

* dummy charge transfer, lower leg
xlower_switch lower0 test vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlower1 lower0 lower1 vss sky130_fd_pr__res_high_po w=0.69 l=105
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.69 l=105
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.69 l=105
xlower4 lower3 dummy vss sky130_fd_pr__res_high_po w=0.69 l=105

* dummy keeper
* In normal mode the dummy node follows out through 200 kohm, so test entry finds it at the DAC
* voltage and fb does not step. Both legs are off then, so no static current flows.
xkeep1 out keep1 vss sky130_fd_pr__res_high_po w=0.69 l=105
xkeep2 keep1 keep2 vss sky130_fd_pr__res_high_po w=0.69 l=105
xkeep3 keep2 keep3 vss sky130_fd_pr__res_high_po w=0.69 l=105
xkeep4 keep3 dummy vss sky130_fd_pr__res_high_po w=0.69 l=105

* dummy double layer, 11 x 1.82 pF
xcap1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap8 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap9 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap10 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap11 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates, fb to the OTA input and tp to its pad
cfb_wire fb vss 20f
ctp_wire tp vss 40f

.ends testmux
