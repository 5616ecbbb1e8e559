* midlos string DC tap error

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_source 0 0.764
Vrefl refl_source 0 0.700
Rrefh refh_source refh 50
Rrefl refl_source refl 50

* enable and code pins
Ven en_source 0 {vdd}
Ren en_source en 100
Vcode0 code0_source 0 0
Vcode1 code1_source 0 0
Vcode2 code2_source 0 0
Vcode3 code3_source 0 0
Vcode4 code4_source 0 0
Rcode0 code0_source code0 100
Rcode1 code1_source code1 100
Rcode2 code2_source code2 100
Rcode3 code3_source code3 100
Rcode4 code4_source code4 100

XS vdd 0 refh refl en code0 code1 code2 code3 code4 tap midlos_string

* preamp gate load
Cgate tap 0 60f

.control
option num_threads=1
* code 0
op
let high = v(vdd)
set high = $&high
let err0 = (v(tap) - 0.700) * 1000
set err0 = $&err0

* code 15
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
op
let err15 = (v(tap) - 0.700 - 15 * 0.002) * 1000
set err15 = $&err15

* code 31
alter vcode4 dc = $high
op
let err31 = (v(tap) - 0.700 - 31 * 0.002) * 1000
set err31 = $&err31

* report
let worst = abs($err0)
if abs($err15) > worst
  let worst = abs($err15)
end
if abs($err31) > worst
  let worst = abs($err31)
end
echo "err0_mv = $err0"
echo "err15_mv = $err15"
echo "err31_mv = $err31"
echo "err_max_mv = $&worst"
.endc

.end
