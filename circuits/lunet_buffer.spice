.subckt lunet_buffer in_p in_n out_p out_n ibn vdd vss

* FOLLOWERS
* Each sits in its own isolated p-well with the body on the source, so there is no body effect.
xm_fol_p vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87  ; 200 MHz into the comparator pair and 200 fF
xm_fol_n vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87  ; 200 MHz into the comparator pair and 200 fF

* SINKS
xm_bias ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA unit
xm_sink_p out_p ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19  ; 10 units, 100 uA
xm_sink_n out_n ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19  ; 10 units, 100 uA

.ends lunet_buffer
