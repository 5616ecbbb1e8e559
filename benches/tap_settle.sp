* midlos tap line settling after the gate charge dump

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_source 0 0.764
Vrefl refl_source 0 0.700
Rrefh refh_source refh 50
Rrefl refl_source refl 50

* enable and code 15
Ven en_source 0 {vdd}
Ren en_source en 100
Vhigh high_source 0 {vdd}
Rcode0 high_source code0 100
Rcode1 high_source code1 100
Rcode2 high_source code2 100
Rcode3 high_source code3 100
Rcode4 0 code4 100

XS vdd 0 refh refl en code0 code1 code2 code3 code4 tap midlos_string

* preamp gate stand-in held at 1.0 V until 9 ns
Vpre pre_source 0 1.0
Vhold hold_source 0 pulse({vdd} 0 9n 0.5n 0.5n 1 2)
Vholdb holdb_source 0 pulse(0 {vdd} 9n 0.5n 0.5n 1 2)
Rhold hold_source hold 100
Rholdb holdb_source holdb 100
XMHN gate hold pre_source 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHP gate holdb pre_source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cgate gate 0 80f

* dump switch closes at 10 ns
Vdump dump_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 1 2)
Vdumpb dumpb_source 0 pulse({vdd} 0 10n 0.5n 0.5n 1 2)
Rdump dump_source dump 100
Rdumpb dumpb_source dumpb 100
XMDN gate dump tap 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP gate dumpb tap vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
option num_threads=1
option method=gear reltol=1e-4
save v(tap) v(gate)
tran 20p 70n 0 50p

* measure against the settled tap
meas tran before find v(tap) at=9.9n
meas tran after find v(tap) at=57.25n
meas tran early find v(tap) at=20.25n
meas tran late find v(tap) at=35.25n
meas tran peak max v(tap) from=10n to=20n
let settle = abs(after - before) * 1000
let jump = (peak - before) * 1000
let tau = 15 / ln(abs(early - before) / abs(late - before))
echo "jump_mv = $&jump"
echo "settle_err_mv = $&settle"
echo "tau_ns = $&tau"
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc

.end
