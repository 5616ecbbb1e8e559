* midlos output release
.option method=gear reltol=1e-4

* Maximum time step, which the step record halves
.param tmax = 10p
.csparam tmax = {tmax}

* supplies and control pins
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_s phi_l 100
ven en_s 0 {vdd}
ren en_s en 100
vrdy rdy_s 0 pwl(0 0 35n 0 35.5n {vdd})
rrdy rdy_s rdy 100

* latch outputs, ones before the release, then 0, 1, 0
* The release edge is the third phi_l rise at 110 ns.
voutp outp_s 0 pwl(0 {vdd} 110.7n {vdd} 111.2n 0 135.2n 0 135.7n {vdd}
+ 210.7n {vdd} 211.2n 0 235.2n 0 235.7n {vdd})
routp outp_s outp 100
voutn outn_s 0 pwl(0 {vdd} 10.7n {vdd} 11.2n 0 35.2n 0 35.7n {vdd}
+ 60.7n {vdd} 61.2n 0 85.2n 0 85.7n {vdd} 160.7n {vdd} 161.2n 0 185.2n 0 185.7n {vdd})
routn outn_s outn 100

xdut vdd vss outp outn phi_l en rdy sd midlos_out

* next stage on sd
xload sd_q sd_qn phi_l sd vdd vdd vss sg13g2_dfrbp_1
cload sd vss 20f

* preset the SR latch to a stale 1
* A nodeset is used because .ic holds the latch at 1 through the operating point
* against the asserted clear, which puts sd at 1 at t=0 whatever the design does.
.nodeset v(xdut.latch)={vdd} v(xdut.latch_b)=0

.control
option num_threads=1
save v(vdd) v(sd) v(phi_l) v(xdut.latch) v(xdut.release) v(xdut.clear)
tran $&tmax 250n 0 $&tmax
let half = v(vdd)[0] / 2

* sd may be high only after the 1 decision at 160 ns
let allowed = (time gt 160.5n) * (time lt 212n)
let false_high = (v(sd) gt half) * (1 - allowed)
meas tran false_high_s integ false_high from=0 to=250n
let false_high_ns = false_high_s * 1e9
print false_high_ns

* check the release edge and the later decisions
meas tran released find v(xdut.release) at=112n
meas tran sd_after_release find v(sd) at=159n
meas tran sd_on_one find v(sd) at=200n
meas tran sd_on_zero find v(sd) at=249n
let release_ok = (released gt half) * (sd_after_release lt half) * (sd_on_one gt half) * (sd_on_zero lt half)
print release_ok
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
