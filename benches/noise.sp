LUNET input-referred noise
.include circuits/lunet_afe.spice
.include benches/fixture.sp

xdut pd ibias vdd clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xtrim clk c5 c4 c3 c2 c1 c0 round guard vdd 0 lunet_trimmed
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set num_threads=1
ac lin 1 100k 100k
let zt = abs(v(outp) - v(outn))
let zt_dbohm = db(zt)
echo "zt_dbohm = $&zt_dbohm"

* The band runs from 1 kHz to 20 MHz, and the density is the band's rms over its width.
noise v(outp, outn) ipd dec 40 1k 20meg 1
setplot noise2
print all > noise_totals.txt
let in_pa_rthz = onoise_total / ac1.zt / sqrt(20e6 - 1e3) * 1e12
let out_rms_mv = onoise_total * 1e3
echo "in_pa_rthz = $&in_pa_rthz"
echo "out_rms_mv = $&out_rms_mv"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
