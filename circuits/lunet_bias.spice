.subckt lunet_bias ibias vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd vss

* MASTER MIRROR
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 10 uA at about 0.2 V overdrive, long for matching
xn1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; feeds the PMOS diode
xn2 ib_comp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 10 uA out of the comparator
xp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; low Vsg keeps the mirrors in saturation at 1.71 V

* CURRENT OUTPUTS
xp1 ib_op_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 10 uA
xp2 ib_op_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 10 uA
xp3 ib_post pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 10 uA
xp4 ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 10 uA
xp5 ib_dac pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=2 as=0.83 ad=0.83 ps=6.3 pd=6.3  ; 2.88 uA, 32 DAC units

* VREF REPLICA
xp6 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 10 uA through the shift resistor
xr0 vref replica vss sky130_fd_pr__res_high_po w=0.35 l=31.3  ; 30 kOhm, 0.3 V of tail headroom
xn3 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; post-amplifier input at a tenth of its current
xc0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, filters the resistor noise below 3 MHz

.ends lunet_bias
