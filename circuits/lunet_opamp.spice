.subckt lunet_opamp inp inn out ibn vdd vss

* BIAS
xn0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; 10 uA unit
xn1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=16 as=41.76 ad=37.12 ps=293.22 pd=260.64  ; 640 uA, set by the white noise of the pair
xn2 out ibn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=5 as=13.92 ad=13.92 ps=97.74 pd=97.74  ; 200 uA, keeps the output pole high

* INPUT STAGE
xm1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 nf=12 as=40.6 ad=34.8 ps=284.06 pd=243.48  ; 5.2 mS at ff_hot, 3 nV/rtHz per device
xm2 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 nf=12 as=40.6 ad=34.8 ps=284.06 pd=243.48  ; L = 0.35 for gain and 0.6 mV of Vth mismatch
xp1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=0.5 nf=8 as=10.44 ad=8.352 ps=74.9 pd=59.92  ; gm/Id 5 to 7.5, a fifth of the pair noise
xp2 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=0.5 nf=8 as=10.44 ad=8.352 ps=74.9 pd=59.92  ; short, so the mirror pole stays far above the loop

* OUTPUT STAGE
xp3 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=5 as=6.264 ad=6.264 ps=44.94 pd=44.94  ; mirror density at 200 uA, light load on first

* COMPENSATION
* The op-amp is not unity-gain stable. It relies on the TIA noise gain, which stays above two even without the photodiode.
* Rz is well above 1/gm2, so its zero sits in the left half plane near the loop crossover and lifts the phase margin at ff_hot.
xrz first zero vss sky130_fd_pr__res_high_po w=1.41 l=6  ; 1.7 kOhm
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=24 l=24  ; 1.17 pF

.ends lunet_opamp
