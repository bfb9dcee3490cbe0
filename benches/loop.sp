LUNET transimpedance loop gain, both halves
.include circuits/lunet_afe.spice
.include benches/fixture.sp

xdut pd ibias vdd clk c5 c4 c3 c2 c1 c0 round guard outp outn comp amp_p amp_n fb_p fb_n vdd 0 lunet_afe_open
xfixture pd ibias outp outn 0 lunet_fixture
xtrim clk c5 c4 c3 c2 c1 c0 round guard vdd 0 lunet_trimmed
vdd vdd 0 {vdd}

* LOOP BREAKS
* Tian's method: a series source from the feedback side to the op-amp side, and a current into the op-amp side.
vz_p fb_p amp_p dc 0 ac 0
iz_p 0 amp_p dc 0 ac 0
vz_n fb_n amp_n dc 0 ac 0
iz_n 0 amp_n dc 0 ac 0

.control
set num_threads=1
save v(amp_p) v(fb_p) v(amp_n) v(fb_n) i(vz_p) i(vz_n)

alter vz_p ac = 1
ac dec 40 10k 3g
wrdata loop_p_voltage.txt v(amp_p) v(fb_p)
alter vz_p ac = 0
alter iz_p ac = 1
ac dec 40 10k 3g
wrdata loop_p_current.txt i(vz_p)
alter iz_p ac = 0

alter vz_n ac = 1
ac dec 40 10k 3g
wrdata loop_n_voltage.txt v(amp_n) v(fb_n)
alter vz_n ac = 0
alter iz_n ac = 1
ac dec 40 10k 3g
wrdata loop_n_current.txt i(vz_n)
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
