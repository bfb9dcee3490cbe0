.subckt lunet_tia vref sum_p sum_n amp_p amp_n fb_p fb_n ibn_p ibn_n vdd vss

* SIGNAL HALF
xop_p vref sum_p amp_p ibn_p vdd vss lunet_opamp
xrf_p1 sum_p rf_p1 vss sky130_fd_pr__res_high_po w=1.41 l=14  ; 3.5 kOhm, a quarter of Rf for the common-centroid row
xrf_p2 rf_p1 rf_p2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrf_p3 rf_p2 rf_p3 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrf_p4 rf_p3 fb_p vss sky130_fd_pr__res_high_po w=1.41 l=14
xcf_p fb_p sum_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  ; 0.30 pF, 62 degrees at ff_hot and 33 MHz at ss_hot

* DUMMY HALF
xop_n vref sum_n amp_n ibn_n vdd vss lunet_opamp
xrf_n1 sum_n rf_n1 vss sky130_fd_pr__res_high_po w=1.41 l=14  ; same as the signal half
xrf_n2 rf_n1 rf_n2 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrf_n3 rf_n2 rf_n3 vss sky130_fd_pr__res_high_po w=1.41 l=14
xrf_n4 rf_n3 fb_n vss sky130_fd_pr__res_high_po w=1.41 l=14
xcf_n fb_n sum_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.ends lunet_tia
