midlos power-down current
.include ../ip/midlos_slicer.spice

* Supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock running, enable held low
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ven en_src 0 0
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

.control
option num_threads=1
save i(vdd) i(vrefh) v(sd) v(rdy)
tran 1n 600n

* Average over four cycles once the nodes have settled
meas tran supply_avg avg i(vdd) from=400n to=600n
meas tran ref_avg avg i(vrefh) from=400n to=600n
meas tran sd_level max v(sd) from=0 to=600n
meas tran rdy_level max v(rdy) from=100n to=600n
let iref_ua = -ref_avg * 1e6
let i_ua = -supply_avg * 1e6
print sd_level
print rdy_level
print iref_ua
print i_ua
.endc
.end
