lunet_opamp open loop with the load it sees in the TIA

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ibias vdd ibias dc 10u
xbias ibias vdd vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd 0 lunet_bias
vpark_op ib_op_n 0 0
vpark_post ib_post 0 0
vpark_buf ib_buf 0 0
vpark_dac ib_dac 0 0
vpark_comp ib_comp vdd 0

* Quiet copy of vref, set from the bias operating point, so that en holds the op-amp alone.
vquiet quiet 0 0.85

* DEVICE UNDER TEST
xop quiet inn out ib_op_p vdda 0 lunet_opamp

* TIA LOAD
rf out sum 14k noisy=0
cf out sum 0.3p
cin sum 0 1.12p
cwire out 0 50f

* DC PATH
rdc out inn 1g noisy=0
cdc inn drive 1
vin drive 0 dc 0 ac 1

.control
set num_threads=1
save out inn vref xop.tail vdda#branch
op
let vref_v = v(vref)
print vref_v
alter vquiet dc = vref_v
op
let tail_mv = v(xop.tail)*1e3
let idd_ua = (-i(vdda) + 10e-6)*1e6
print tail_mv idd_ua

* GAIN AND PHASE
* The op-amp is compensated for the TIA, whose noise gain is about five, so pm_deg at unity gain is small.
ac dec 20 1 10g
let a = -v(out)/v(inn)
let mag = db(a)
let ph = 180/pi*cph(a)
let gbw = mag(a)*frequency
meas ac a0_db find mag at=10
meas ac gbw10m find gbw at=10e6
meas ac fu when mag=0
meas ac phu find ph at=$&fu
let gbw_mhz = gbw10m/1e6
let pm_deg = 180 + phu
print a0_db gbw_mhz pm_deg

* INPUT NOISE
* The decade grid starts at 1 kHz, so 10 kHz and 1 MHz are points 10 and 30.
delete all
noise v(out) vin dec 10 1k 100meg
setplot previous
let en_nv_rthz = inoise_spectrum[30]*1e9
let en_10k_nv_rthz = inoise_spectrum[10]*1e9
print en_nv_rthz en_10k_nv_rthz
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
