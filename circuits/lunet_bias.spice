.subckt lunet_bias ibias vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd vss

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

.ends lunet_bias
