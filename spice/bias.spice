* jerstat OTA bias

.subckt bias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n

* input diode, 1 uA from the bench
* gm/ID 17.3 at 250 nA/um in the L=4 tt table
xinput ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail_p reference
* The first mirror and the cascode_n source stay uncascoded, so that every cascode gate
* follows from the bench current and the block has no zero-current state.
xsink_tail_p tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:4 with xtail_p
xdiode_tail_p tail_p tail_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16

* NMOS cascode gate
xsource_cascode_n cascode_n tail_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
* strong inversion (gm/ID 5.5 at the same W/L current in the L=8 tt table) sets the mirror drains near 0.18 V
* W=0.75 splits the room under gate_n between the mirror and its cascode at the hot corners
xdiode_cascode_n cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* PMOS cascode gate
xsink_cascode_p sink_cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cascode_p_c cascode_p cascode_n sink_cascode_p vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 8.6 at the same W/L current in the L=2 tt table, sets the folded sources near 0.12 V at tt
xdiode_cascode_p cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail_n reference
xsource_tail_n source_tail_n tail_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xsource_tail_n_c tail_n cascode_p source_tail_n vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:4 with xtail_n
xdiode_tail_n tail_n tail_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folded-source reference
xsink_fold_p sink_fold_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_fold_p_c fold_p cascode_n sink_fold_p vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:4 with xtop_left and xtop_right
xdiode_fold_p fold_p fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* class-AB gate, PMOS side
* xsense_out_p copies xreplica_out_p, and the loop through it sets classab_p so that the replica
* below carries the 1 uA of xsink_classab_p. The level diode holds xsense_out_p near the drain
* voltage of xreplica_out_p. The loop needs no capacitor, because classab_p is its only slow node.
* classab_p sits 0.18 V above vss at ss_cold, so its sink has no cascode
xsink_classab_p classab_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlevel_classab_p classab_p classab_p sense_p sense_p sky130_fd_pr__pfet_01v8_lvt w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xsense_out_p sense_p replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* output replica, PMOS side
* The short xclassab_p sees 0.25 V (ss_cold) to 1.2 V (ff_hot) between gate_p and gate_n. A diode
* replica would see only its own VSG, and the mismatch moved the quiescent current from 0.6x to 1.8x
* of tt. Its copy therefore runs between copies of gate_p and gate_n.
* 1/31 of xout_p, 31 nA/um, VSG 0.65 V in the L=0.2 tt table, 1 uA sets 34 uA in xout_p at tt
xreplica_out_p replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* 38 nA/um, near the density of xclassab_p, n-well on its source as there
xreplica_classab_p replica_gate_n classab_p replica_p replica_p sky130_fd_pr__pfet_01v8_lvt w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
* stands for gate_n, a copy of xreplica_out_n
xreplica_gate_n replica_gate_n replica_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=1 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58

* class-AB gate, NMOS side
xsource_classab_n source_classab_n tail_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xsource_classab_n_c classab_n cascode_p source_classab_n vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sized for xclassab_n at 1.6 uA (330 nA/um)
xreplica_classab_n classab_n classab_n replica_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica of xout_n at 1/24 of its width, gm/ID 23.4 at 118 nA/um in the L=1 tt table
xreplica_out_n replica_n replica_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=1 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58

.ends bias
