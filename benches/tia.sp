lunet_tia with channel loads, transimpedance, loop gain and noise

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
xbias ibias vdd vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd 0 lunet_bias
vpark_post ib_post 0 0
vpark_buf ib_buf 0 0
vpark_dac ib_dac 0 0
vpark_comp ib_comp vdd 0

* INPUT LOADS
.param cpd=1p
iin 0 sum_p dc 0 ac 0
cpd sum_p 0 {cpd}
cdac_p sum_p 0 0.11p
cdummy sum_n 0 1p
cdac_n sum_n 0 0.11p

* DEVICE UNDER TEST
xtia vref sum_p sum_n amp_p amp_n fb_p fb_n ib_op_p ib_op_n vdd 0 lunet_tia

* LOOP BREAKS
vloop_p fb_p amp_p dc 0 ac 0
iloop_p 0 fb_p dc 0 ac 0
vloop_n fb_n amp_n dc 0 ac 0
iloop_n 0 fb_n dc 0 ac 0

* OUTPUT LOADS
cout_p fb_p 0 50f
cout_n fb_n 0 50f

.control
set num_threads=1
save fb_p fb_n amp_p amp_n vloop_p#branch vloop_n#branch
op

* TRANSIMPEDANCE
alter @iin[acmag] = 1
ac dec 20 1k 1g
let zt_db = db(v(fb_p))
meas ac zt_dbohm find zt_db at=100k
set ztdb = $&zt_dbohm
let zt_3db = zt_dbohm - 3
meas ac f3db when zt_db=zt_3db fall=1
let bw_mhz = f3db/1e6
let peak_db = vecmax(zt_db) - zt_dbohm
print zt_dbohm bw_mhz peak_db
alter @iin[acmag] = 0

* LOOP GAIN
* Tian's method: a voltage run gives tv, a current run gives ti, and t = (tv ti - 1)/(tv + ti + 2).
alter @vloop_p[acmag] = 1
ac dec 20 1k 10g
let tv = -v(amp_p)/v(fb_p)
set vrun = "$curplot"
alter @vloop_p[acmag] = 0
alter @iloop_p[acmag] = 1
ac dec 20 1k 10g
let ti = i(vloop_p)/(1 - i(vloop_p))
let t = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac t0_p_db find t_db at=1k
meas ac fc_p when t_db=0
meas ac phc_p find t_ph at=$&fc_p
meas ac f180_p when t_ph=-180
meas ac t180_p find t_db at=$&f180_p
let pm_p_deg = 180 + phc_p
let gm_p_db = -t180_p
let fc_p_mhz = fc_p/1e6
print t0_p_db fc_p_mhz pm_p_deg gm_p_db
set pm_p_value = $&pm_p_deg
alter @iloop_p[acmag] = 0

alter @vloop_n[acmag] = 1
ac dec 20 1k 10g
let tv = -v(amp_n)/v(fb_n)
set vrun = "$curplot"
alter @vloop_n[acmag] = 0
alter @iloop_n[acmag] = 1
ac dec 20 1k 10g
let ti = i(vloop_n)/(1 - i(vloop_n))
let t = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac t0_n_db find t_db at=1k
meas ac fc_n when t_db=0
meas ac phc_n find t_ph at=$&fc_n
meas ac f180_n when t_ph=-180
meas ac t180_n find t_db at=$&f180_n
let pm_n_deg = 180 + phc_n
let gm_n_db = -t180_n
let fc_n_mhz = fc_n/1e6
print t0_n_db fc_n_mhz pm_n_deg gm_n_db
alter @iloop_n[acmag] = 0
let pm_p_copy = $pm_p_value
let lower = pm_p_copy lt pm_n_deg
let pm_deg = lower*pm_p_copy + (1 - lower)*pm_n_deg
print pm_deg

* NOISE
* Both halves are equal, so the differential output carries twice the power of one half and vref drops out.
delete all
noise v(fb_p, fb_n) iin dec 20 1k 20meg 1
let scale = 1e12/(10^($ztdb/20)*sqrt(20e6 - 1e3)*sqrt(2))
let in_pa_rthz = onoise_total*scale
print in_pa_rthz
print all > noise_totals.txt
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
