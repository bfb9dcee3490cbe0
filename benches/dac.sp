DAC block bench: unit current, full scale, steps, headroom, capacitance and noise

* BIAS
vdd vdd 0 {vdd}
ibias 0 ibias 10u
xbias ibias vdd vref op_p op_n post buf comp ibn vdd 0 lunet_bias
vop_p op_p 0 0.7
vop_n op_n 0 0.7
vpost post 0 0.7
vbuf buf 0 0.7
vcomp vdd comp 0.8

* TIA INPUTS
* Both inputs follow vref, and the 0 V sources read the DAC currents.
esig sig_drive 0 vref 0 1
edum dum_drive 0 vref 0 1
vsig sig sig_drive 0
vdum dum dum_drive 0

* DAC
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vround round 0 0
xdac sig dum code5 code4 code3 code2 code1 code0 round ibn vdd 0 lunet_dac

* Differential output current for .noise
hsig nsig 0 vsig 1
hdiff ndiff nsig vdum -1

.control
set num_threads=1
save vsig#branch vdum#branch sig vref vdd ibn ndiff xdac.bias xdac.tail5 xdac.s5
op
set vddv = $&v(vdd)
set vrefv = $&v(sig)
set vbias0 = "$&v(xdac.bias)"
let sinks = -i(vsig) - i(vdum)
set sinks0 = "$&sinks"
let ibn_v = v(ibn)
let vref_v = v(vref)
let unit_vds_v = v(xdac.tail5) - v(xdac.s5)
echo "vref_v = $&vref_v"
echo "ibn_v = $&ibn_v"
echo "unit_vds_v = $&unit_vds_v"

* SINK TRANSCONDUCTANCE
* A 1% step of the bias current moves every sink, and the ratio of the relative current
* step to the gate step is Gm/I with the degeneration included.
alter ibias dc=10.1u
op
let sinks = -i(vsig) - i(vdum)
let sink_gm_id = (sinks / $sinks0 - 1) / (v(xdac.bias) - $vbias0)
echo "sink_gm_id = $&sink_gm_id"
alter ibias dc=10u

* TRANSFER
setplot new
set results = $curplot
let isig = vector(64) * 0
let itotal = vector(64) * 0
foreach k 0 1 2 3 4 7 8 15 16 31 32 62 63
  let rest = $k
  let b5 = rest ge 32
  let rest = rest - 32 * b5
  let b4 = rest ge 16
  let rest = rest - 16 * b4
  let b3 = rest ge 8
  let rest = rest - 8 * b3
  let b2 = rest ge 4
  let rest = rest - 4 * b2
  let b1 = rest ge 2
  let b0 = rest - 2 * b1
  alter vc5 dc=$&b5*$vddv
  alter vc4 dc=$&b4*$vddv
  alter vc3 dc=$&b3*$vddv
  alter vc2 dc=$&b2*$vddv
  alter vc1 dc=$&b1*$vddv
  alter vc0 dc=$&b0*$vddv
  op
  set sig_now = "$&i(vsig)"
  set dum_now = "$&i(vdum)"
  setplot $results
  let isig[$k] = -$sig_now
  let itotal[$k] = -$sig_now - $dum_now
end

* Full scale is code 63 minus code 0 at sig alone, so it is 63 Iu without halving.
let full_scale = isig[63] - isig[0]
let iu = full_scale / 63
let iu_na = iu * 1e9
let full_scale_ua = full_scale * 1e6
echo "iu_na = $&iu_na"
echo "full_scale_ua = $&full_scale_ua"
let total_ua = itotal[0] * 1e6
let total_shift_na = (itotal[63] - itotal[0]) * 1e9
echo "total_ua = $&total_ua"
echo "total_shift_na = $&total_shift_na"

let step_error_lsb = 0
foreach k 0 1 3 7 15 31 62
  let next = $k + 1
  let error = abs((isig[next] - isig[$k]) / iu - 1)
  if error > step_error_lsb
    let step_error_lsb = error
  end
end
echo "step_error_lsb = $&step_error_lsb"

* HALF CELL
alter vc5 dc=0
alter vc4 dc=0
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0
alter vround dc=$vddv
op
set sig_now = "$&i(vsig)"
setplot $results
let half_lsb = (-$sig_now - isig[0]) / iu
echo "half_lsb = $&half_lsb"

* INPUT CAPACITANCE
* The larger of all groups on sig and all on dum, read at 1 MHz.
alter vsig ac=1
ac lin 1 1e6 1e6
let cin_now = imag(i(vsig))
set cin_off = "$&cin_now"
alter vc5 dc=$vddv
alter vc4 dc=$vddv
alter vc3 dc=$vddv
alter vc2 dc=$vddv
alter vc1 dc=$vddv
alter vc0 dc=$vddv
ac lin 1 1e6 1e6
let cin_now = imag(i(vsig))
set cin_on = "$&cin_now"
setplot $results
let cin_ff = -1e15 * $cin_off / (2 * pi * 1e6)
let cin_on_ff = -1e15 * $cin_on / (2 * pi * 1e6)
if cin_on_ff > cin_ff
  let cin_ff = cin_on_ff
end
echo "cin_ff = $&cin_ff"

* HEADROOM
* Lowest sig voltage at which the full 63.5 Iu stays within 1% of its value at vref.
alter vsig ac=0
op
let isink_low = -0.99 * i(vsig)
set isink_low = "$&isink_low"
dc vsig 0.2 -0.7 -0.002
let isink = -i(vsig)
meas dc vref_min_v find v(sig) when isink=$isink_low fall=1
let headroom_mv = ($vrefv - vref_min_v) * 1000
echo "headroom_mv = $&headroom_mv"

* NOISE
* Code 31 with the sig and dum currents differenced, 1 kHz to 20 MHz.
alter vsig ac=1
alter vc5 dc=0
delete all
noise v(ndiff) vsig dec 10 1e3 20e6
let noise_pa_rthz = onoise_total / sqrt(20e6 - 1e3) * 1e12
echo "noise_pa_rthz = $&noise_pa_rthz"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
