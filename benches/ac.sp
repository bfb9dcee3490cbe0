LUNET transimpedance and bandwidth
.include circuits/lunet_afe.spice
.include benches/fixture.sp

xdut pd ibias vdd clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xtrim clk c5 c4 c3 c2 c1 c0 round guard vdd 0 lunet_trimmed
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 10k 1g
let zdb = db(v(outp) - v(outn))
meas ac zt_dbohm find zdb at=100k
let corner_db = zt_dbohm - 3
meas ac bw when zdb=corner_db fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
meas ac peak_db max zdb
let peaking_db = peak_db - zt_dbohm
echo "peaking_db = $&peaking_db"
wrdata ac.txt zdb
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
