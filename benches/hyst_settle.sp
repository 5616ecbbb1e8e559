* midlos tap line settling after the hysteresis code step

* Maximum time step
.param tmax = 0.05n
.csparam tmax = {tmax}

* Strobe at 7.25 ns, gate dump at phi_c2 (10 ns), next strobe at 57.25 ns
* step_at is when the code falls from 31 to 22 after sd rises. 17.25 ns is the latest that
* the sequencer's constraints allow (sd 8 ns after the strobe, code valid 10 ns after it).
.param step_at = 17.25n

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_source 0 0.764
Vrefl refl_source 0 0.700
Rrefh refh_source refh 50
Rrefl refl_source refl 50

* enable and code 31, bits 0 and 3 falling to give code 22
Ven en_source 0 {vdd}
Ren en_source en 100
Vhigh high_source 0 {vdd}
Vstep step_source 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 0.5n} 0)
Rcode0 step_source code0 100
Rcode1 high_source code1 100
Rcode2 high_source code2 100
Rcode3 step_source code3 100
Rcode4 high_source code4 100

XS vdd 0 refh refl en code0 code1 code2 code3 code4 tap midlos_string

* preamp gate stand-in held at 1.0 V until 9 ns
Vpre pre_source 0 1.0
Vhold hold_source 0 pulse({vdd} 0 9n 0.5n 0.5n 1 2)
Vholdb holdb_source 0 pulse(0 {vdd} 9n 0.5n 0.5n 1 2)
Rhold hold_source hold 100
Rholdb holdb_source holdb 100
XMHN gate hold pre_source 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the preamplifier's input switch, to bound its charge
XMHP gate holdb pre_source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cgate gate 0 80f ; gate load of the tap settling bench

* dump switch closes at 10 ns
Vdump dump_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 1 2)
Vdumpb dumpb_source 0 pulse({vdd} 0 10n 0.5n 0.5n 1 2)
Rdump dump_source dump 100
Rdumpb dumpb_source dumpb 100
XMDN gate dump tap 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the phi_c2 switch, to bound its charge
XMDP gate dumpb tap vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
option num_threads=1
option method=gear reltol=1e-4

* step at the latest time, measured against the tap settled at code 22
save v(tap)
tran 20p 300n 0 $&tmax
meas tran settled find v(tap) at=300n
meas tran next find v(tap) at=57.25n
meas tran early find v(tap) at=30n
meas tran late find v(tap) at=45n
let late_err = abs(next - settled) * 1000
let tau = 15 / ln(abs(early - settled) / abs(late - settled))
set late_err = "$&late_err"
set tau = "$&tau"

* step 3 ns after the strobe
alterparam step_at = 10.25n
reset
save v(tap)
tran 20p 300n 0 $&tmax
meas tran settled find v(tap) at=300n
meas tran next find v(tap) at=57.25n
let early_err = abs(next - settled) * 1000
let settle = max($late_err, early_err)
echo "step_late_err_mv = $late_err"
echo "step_early_err_mv = $&early_err"
echo "settle_err_mv = $&settle"
echo "tau_ns = $tau"
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc

.end
