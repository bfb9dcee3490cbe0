* PHOTODIODE, BIAS REFERENCE AND OUTPUT LOADS
* The reference stops with a 1 ns edge at iref_stop, long after any run unless a bench sets it.
.subckt lunet_fixture pd ibias outp outn vss params: iref_stop=1
cpd pd vss 1p
iref vss ibias pwl(0 10u {iref_stop} 10u {iref_stop + 1n} 0)
rref ibias vss 10meg  ; output resistance of the reference
cref ibias vss 1p
cload_p outp vss 200f
cload_n outn vss 200f
.ends lunet_fixture

* CLOCK AND RESET
* Both come through 1 kOhm with 1 ns edges. The clock rises at 50 ns and every 100 ns after.
.subckt lunet_clocks clk rst_n vss params: release=0.3u
vclk clock vss pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clock clk 1k
vrst reset vss pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst reset rst_n 1k
.ends lunet_clocks

* STATIC TRIM
* Code 31 with the rounding cell on the signal side, the threshold step on and the clock held high,
* as after calibration with no ambient light.
.subckt lunet_trimmed clk c5 c4 c3 c2 c1 c0 round guard vdd vss
vc5 c5 vss 0
vc4 c4 vdd 0
vc3 c3 vdd 0
vc2 c2 vdd 0
vc1 c1 vdd 0
vc0 c0 vdd 0
vround round vdd 0
vguard guard vdd 0
rclk clk vdd 1k
.ends lunet_trimmed
