.subckt lunet_bias ibias enable vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd vss

* MASTER MIRROR
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 10 uA at about 0.2 V overdrive, long for matching
xn1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; feeds the PMOS diode
xn2 ib_comp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 10 uA out of the comparator
xp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; seven fingers, so the DAC output is an exact ratio

* CURRENT OUTPUTS
xp1 ib_op_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; 10 uA
xp2 ib_op_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; 10 uA
xp3 ib_post pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; 10 uA
xp4 ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; 10 uA
xp5 ib_dac pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.428 l=2 nf=2 as=0.5 ad=0.5 ps=4.01 pd=4.01  ; two of seven fingers, 2.86 uA for 32 units of 89 nA

* VREF REPLICA
xp6 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=7 as=1.74 ad=1.74 ps=14.04 pd=14.04  ; 10 uA through the shift resistor
xr0 vref replica vss sky130_fd_pr__res_high_po w=0.35 l=37.6  ; 36 kOhm, 0.36 V of post-amplifier tail headroom
xn3 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=0.87 ad=0.87 ps=6.29 pd=6.29  ; post-amplifier input at a tenth of its current and width
xc0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, filters the resistor noise below 3 MHz

* SLEEP
* enable low takes the mirror gates to their rails and each output to the rail of the diode it feeds.
* ib_dac has no switch, because a tied DAC rail starts more slowly, and vref is left to decay.
* The inverter and the switches on ibias, pbias and ib_comp are 1 um long. At 0.5 um, off on the diode
* nodes, they more than doubled the Newton iterations of the DAC bench's DC sweep.
xi0 sleep enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58  ; inverter, high in sleep
xi1 sleep enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs0 ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; takes the 10 uA reference to vss and holds the master below threshold
xs1 pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds the PMOS gates off once xn1 stops
xs2 ib_comp enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; the comparator's PMOS diode to vdd, so its mirrors stop too
xs3 ib_op_p sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; op-amp NMOS diode, whose gate would otherwise float and decay slowly
xs4 ib_op_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; as xs3
xs5 ib_post sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; post-amplifier NMOS diode
xs6 ib_buf sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; buffer NMOS diode

.ends lunet_bias
