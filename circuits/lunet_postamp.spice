.subckt lunet_postamp in_p in_n out_p out_n ibn vdd vss

* INPUT PAIR
xm_in_p out_p in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16  ; gm/Id about 18 at 100 uA, 1.4 mV pair sigma
xm_in_n out_n in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16  ; gm/Id about 18 at 100 uA, 1.4 mV pair sigma

* DEGENERATION
* The resistor carries no bias current, so the tails keep their headroom.
xr_deg src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.05  ; 0.98 kOhm, about half the gain set by resistor ratio

* LOADS
xr_load_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=16.6  ; 4.1 kOhm, 0.39 V drop at tt
xr_load_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=16.6  ; 4.1 kOhm, 0.39 V drop at tt

* TAIL SINKS
* Tail current noise reaches the input through half the degeneration, so the sinks are long.
xm_bias ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29  ; 10 uA unit
xm_tail_p src_p ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9  ; 10 units, 100 uA
xm_tail_n src_n ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9  ; 10 units, 100 uA

.ends lunet_postamp
