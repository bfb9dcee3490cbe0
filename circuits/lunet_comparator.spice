.subckt lunet_comparator in_p in_n clk guard comp ibp vdd vss

* BIAS MIRROR
xm_bias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; 2 units of 5 uA
xm_tail_p src_p ibp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; 7 units, 35 uA
xm_tail_n src_n ibp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; 7 units, 35 uA
xm_step step ibp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45  ; 4 units, 20 uA

* PREAMPLIFIER
* Each input device sits in its own n-well tied to its source, so the split tails see no body effect.
xm_in_p pre_p in_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=4 ad=23.2 as=23.2 pd=161.16 ps=161.16  ; 1.2 mV pair sigma
xm_in_n pre_n in_n src_n src_n sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=4 ad=23.2 as=23.2 pd=161.16 ps=161.16  ; 1.2 mV pair sigma
xr_deg_p src_p mid vdd sky130_fd_pr__res_high_po w=2.85 l=5.3  ; 750 Ohm, sets the threshold step
xr_deg_n mid src_n vdd sky130_fd_pr__res_high_po w=2.85 l=5.3  ; 750 Ohm, sets the threshold step
xr_load_p pre_p vss vss sky130_fd_pr__res_high_po w=1.41 l=61.3  ; 14.4 kOhm, 0.65 V at 45 uA for the latch inputs
xr_load_n pre_n vss vss sky130_fd_pr__res_high_po w=1.41 l=61.3  ; 14.4 kOhm, 0.65 V at 45 uA for the latch inputs

* THRESHOLD STEP
* With guard high, 20 uA enters src_p and moves the threshold by 20 uA x 750 Ohm, whatever gm is.
* With guard low it enters the degeneration midpoint, which moves neither side.
xm_step_on step guard_b src_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt, the sources sit 0.5 V under vdd at ss_cold
xm_step_off step guard mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt, the sources sit 0.5 V under vdd at ss_cold
xm_guard_p guard_b guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_guard_n guard_b guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK BUFFER
* Three inverters, so ckb is high while clk is low
xm_ck1_p ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ck1_n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ck2_p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ck2_n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ck3_p ckb ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives the latch tail and four precharge gates
xm_ck3_n ckb ck2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM LATCH
* NMOS inputs, because pfet_01v8 needs over 1 V of Vsg and the preamplifier output sits near 0.65 V.
* lat_p stays high when in_p wins.
xm_sa_tail tail ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sa_in_p x_p pre_p tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 1.9 mV pair sigma, divided by the preamplifier gain
xm_sa_in_n x_n pre_n tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 1.9 mV pair sigma, divided by the preamplifier gain
xm_sa_nx_p lat_p lat_n x_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sa_nx_n lat_n lat_p x_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sa_px_p lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sa_px_n lat_n lat_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sa_pre_p lat_p ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sa_pre_n lat_n ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sa_prx_p x_p ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sa_prx_n x_n ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH BUFFERS
* lat_p and lat_n must see the same load whatever the SR latch holds. Driving its gates directly
* gave about 1 mV of hysteresis.
xm_set_p set lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_set_n set lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_reset_p reset lat_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_reset_n reset lat_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* NOR pair, holds comp through the precharge phase
xm_q_pa q_m reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_q_pb q q_b q_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_q_na q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_q_nb q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_qb_pa qb_m set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_qb_pb q_b q qb_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_qb_na q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_qb_nb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* The dummy inverter on q matches the load that the output inverter puts on q_b.
xm_out_p comp q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_out_n comp q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dummy_p q_dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dummy_n q_dummy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lunet_comparator
