midlos power-down current, entered from running
.include ../ip/midlos_slicer.spice

* Supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock running throughout, enable high from 20 ns to 420 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd} 420n {vdd} 420.5n 0)
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vhigh code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow code4_src 0 0
rcode4 code4_src code4 100

* Input at the top of its range
vin vin_src 0 1.0
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop on its own supply and 20 fF
vddload vdd_load 0 {vdd}
xload load_q load_qn clk sd vdd_load vdd_load 0 sg13g2_dfrbp_1
cload sd 0 20f

* Seed the phase generator's store NOR stacks, held only by off devices with en low
.nodeset v(xslicer.xphase.c1nor)={vdd} v(xslicer.xphase.c2nor)={vdd}

.control
option num_threads=1
option reltol=1e-4
save i(vdd) i(vrefh) i(vrefl) i(vin) v(sd) v(rdy)
tran 1n 1400n

* Average every pin over four cycles once power-down has settled
meas tran supply_avg avg i(vdd) from=1200n to=1400n
meas tran refh_avg avg i(vrefh) from=1200n to=1400n
meas tran refl_avg avg i(vrefl) from=1200n to=1400n
meas tran vin_avg avg i(vin) from=1200n to=1400n
meas tran rdy_running find v(rdy) at=400n
meas tran rdy_level max v(rdy) from=1200n to=1400n
meas tran sd_level max v(sd) from=1200n to=1400n
let vdd_ua = -supply_avg * 1e6
let refh_ua = -refh_avg * 1e6
let refl_ua = -refl_avg * 1e6
let vin_ua = -vin_avg * 1e6
let i_ua = abs(vdd_ua) + abs(refh_ua) + abs(refl_ua) + abs(vin_ua)
print rdy_running
print rdy_level
print sd_level
print vdd_ua
print refh_ua
print refl_ua
print vin_ua
print i_ua
.endc
.end
