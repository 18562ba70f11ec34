* jerstat potentiostat OTA

.subckt ota vdd vss inp inn out tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n

* input tails
* weak inversion, so that each tail still gives 91% of its current with 70 mV across it at ss_cold
* gm/ID 20.6 at 97 nA/um in the L=4 tt table, 24.8 at ss_cold, 4 uA from a 1:4 mirror
xtail_n common_n tail_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* gm/ID 16.3 at 41 nA/um in the L=4 tt table, 19.8 at ss_cold, 4 uA from a 1:4 mirror
xtail_p common_p tail_p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* n-pair
* 48 um2 a device for 0.8 mV at 5.5 mV um
* gm/ID 14.6 at 190 nA/um in the L=8 tt table, 17.9 at ss_cold
xpair_n_plus fold_top_right inp common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_n_minus fold_top_left inn common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* p-pair, n-well on its common source
* 160 um2 a device for 0.9 mV at 10.9 mV um
* gm/ID 15.4 at 29 nA/um in the L=4 tt table, 18.6 at ss_cold
xpair_p_plus fold_bottom_right inp common_p common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpair_p_minus fold_bottom_left inn common_p common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* gm steering
* Each device runs at its pair's density with 0.95 of the pair's width and hands its current to the
* other pair's common source. Where both pairs conduct, each pair then drops from 0.51 to about 0.35
* of its tail, which holds the input gm within 1.5x over the common-mode range at every corner.
* Note that an idle tail still sinks the other side's steered current, about half of its own, so
* the common-mode overlap must be read on the pair currents, not on the tails.
xsense_n common_p inn common_n vss sky130_fd_pr__nfet_01v8_lvt w=11.4 l=8 nf=2 ad=1.653 as=3.306 pd=11.98 ps=23.96
xsense_p common_n inn common_p common_p sky130_fd_pr__pfet_01v8_lvt w=76 l=4 nf=8 ad=11.02 as=13.775 pd=78.32 ps=97.9

* folded sources
* gm/ID 16.4 at 18 nA/um in the L=8 tt table, low saturation voltage for the room under gate_p
* 1600 um2 keeps their offset share near 0.5 mV
xtop_left fold_top_left fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=8 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xtop_right fold_top_right fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=8 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* PMOS cascodes
* gm/ID 16.9 at 94 nA/um in the L=1 tt table
xcascode_p_left float_top cascode_p fold_top_left vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcascode_p_right gate_p cascode_p fold_top_right vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* floating source, a copy of the class-AB pair so that the left branch sees the right one's drops
xfloat_p mirror classab_p float_top float_top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xfloat_n float_top classab_n mirror vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* class-AB control
* each carries about half of the 3 uA branch
* pfet VSG 0.54 V at 36 nA/um in the L=0.5 ss_cold table, n-well on gate_p
* L=0.5 keeps classab_p 0.18 V above vss at ss_cold under the standard-Vt xout_p
xclassab_p gate_n classab_p gate_p gate_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* nfet gm/ID 21.3 at 280 nA/um in the L=1 tt table
xclassab_n gate_p classab_n gate_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascodes
* gm/ID 20.4 at 375 nA/um in the L=1 tt table
xcascode_n_left mirror cascode_n fold_bottom_left vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_n_right gate_n cascode_n fold_bottom_right vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom mirror, gate on the left cascode drain
* gm/ID 14.6 at the same W/L current in the L=8 tt table (200 nA/um), 680 um2 for an offset share near 0.75 mV
* its low saturation voltage leaves xcascode_n_right 40 mV of margin at ff_hot, code 255 into 6 kohm
xmirror_left fold_bottom_left mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=17 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmirror_right fold_bottom_right mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=17 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* output stage
* Standard Vt rather than the low Vt of the rest of the output stage. The threshold of pfet_01v8_lvt
* falls to 0.155 V at ff_hot, where its quiescent VSG left gate_p too close to vdd for xtop_right and
* xcascode_p_right. At 34 nA/um the L=0.2 table gives VSG 0.37 V at ff_hot and 0.88 V at ss_cold.
* Sources 150 uA at 0.14 V at ss_hot with gm/ID 12.9 (150 nA/um) and gm/(gds + 1/6 kohm) of 6.6.
* L=0.15 would leave only 0.10 V at ff_hot. The model bins stop at 1010 um of total width.
xout_p out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.2 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38
* sinks 110 uA at 0.15 V at ss_hot, gm/ID 16.0 at 550 nA/um in the L=1 ss_hot table
* L=1 rather than 0.5 cuts the drift of the quiescent current with the output voltage
xout_n out gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* Miller compensation, 2 x 11.6 pF
* 23 pF against 17 uS of input gm at either end puts the unity-gain frequency near 110 kHz at tt.
* 2 x 8.7 pF left 51 degrees at code 128 at ss, -40 C with low C (MIM 11% low), where mid-scale gm is highest.
* each in four units of 38 x 38 um, interleaved in the layout: ABBA up one column, BAAB up the other
xmiller_p_1 gate_p out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_p_2 gate_p out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_p_3 gate_p out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_p_4 gate_p out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_n_1 gate_n out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_n_2 gate_n out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_n_3 gate_n out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmiller_n_4 gate_n out sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends ota
