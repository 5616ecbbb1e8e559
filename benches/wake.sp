midlos wake-up from enable at five clock phases
.include ../ip/midlos_slicer.spice
.param en_at = 111n
.param vin_level = 0.732

* Supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable at en_at, code 15, nocal low
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vdd})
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

* Input 2 mV from the tap (0.730 V)
vin vin_src 0 {vin_level}
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Each run writes wake_<level>_<phase>.txt for the post script
.control
option num_threads=1
save v(en) v(clk) v(sd) v(rdy)

* Run 2 mV above the tap at five phases
alterparam vin_level = 0.732
alterparam en_at = 111n
reset
tran 0.5n 460n
wrdata wake_above_1.txt v(en) v(clk) v(sd) v(rdy)
alterparam en_at = 121n
reset
tran 0.5n 460n
wrdata wake_above_2.txt v(en) v(clk) v(sd) v(rdy)
alterparam en_at = 131n
reset
tran 0.5n 460n
wrdata wake_above_3.txt v(en) v(clk) v(sd) v(rdy)
alterparam en_at = 141n
reset
tran 0.5n 460n
wrdata wake_above_4.txt v(en) v(clk) v(sd) v(rdy)
alterparam en_at = 151n
reset
tran 0.5n 460n
wrdata wake_above_5.txt v(en) v(clk) v(sd) v(rdy)

* Run 2 mV below the tap, where sd must never rise
alterparam vin_level = 0.728
alterparam en_at = 111n
reset
tran 0.5n 460n
wrdata wake_below_1.txt v(en) v(clk) v(sd) v(rdy)
alterparam en_at = 131n
reset
tran 0.5n 460n
wrdata wake_below_3.txt v(en) v(clk) v(sd) v(rdy)
.endc
.end
