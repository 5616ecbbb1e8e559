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
op
let high = v(vdd)
set high = $&high

* step the code through all 32 taps
* Each op starts a new plot, so the loop keeps its state in variables.
set code = 0
set worst = 0
while $code < 32
  let bits = $code
  let bit = 0
  while bit < 5
    let level = 0
    if bits - 2 * floor(bits / 2) > 0.5
      let level = $high
    end
    alter vcode$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  let error = (v(tap) - 0.700 - $code * 0.002) * 1000
  echo "code$code error_mv = $&error"
  if abs(error) > $worst
    let magnitude = abs(error)
    set worst = $&magnitude
  end
  let next = $code + 1
  set code = $&next
end
echo "err_max_mv = $worst"
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc

.end
