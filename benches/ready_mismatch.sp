midlos bias ready flag with mismatch, the bias alone with its top-level loads
* A sample took 2.5 to 4.2 s of CPU in the CI runs at efbaf59 and ba0c28e, so 40 samples at
* each of three corners cost 6.4 to 6.9 CPU-minutes.
.include ../ip/midlos_bias.spice
.include ../ip/midlos_core.spice
.include ../ip/midlos_out.spice

* Enable 5 ns in, with vdd already up
* A run stops 295 ns after en once rdy has risen, and runs again to 1 us after en if not.
.param en_at = 5n
.param first_stop = 300n
.csparam first_stop = {first_stop}
.param stop_at = 1005n
.csparam stop_at = {stop_at}
.csparam half_vdd = {vdd / 2}
.csparam full_vdd = {vdd}

* Maximum time step, which the step record halves
* rdy's delay comes from the slow rise of detect, tens of ns after en.
.param tmax = 1n
.csparam tmax = {tmax}

* Integrate with Gear
* With the trapezoidal rule 4 of 40 samples at ss_cold stopped with a time step too small, and
* with Gear at its default tolerance 2 of 40 on the detector of the release before.
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Drive en from a kit buffer, as the slicer's pin is driven
ven en_step 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vdd})
* Holds en high in the operating points of the margin sweep, off in the transient
ven_dc en_src en_step 0
xbuf_en en en_src vdd 0 sg13g2_buf_1

* Draw current from detect for the margin of the settled detector, none in the transient
ipull xbias.detect 0 0

xbias vdd 0 en ibias vcml rdy midlos_bias

* Load ibias and vcml with the core in its store phase
* phi_c2 holds the tap on the positive gate and phi_c1 the plates at vcml; amplify, equalize
* and latch are off. The tap and the input sit at tap 15 of the string.
vtap tap 0 0.730
vin vin 0 0.730
vlow low 0 0
vhigh high 0 {vdd}
xcore vdd 0 vin tap ibias vcml low low high high low high low low high outp outn midlos_core

* Load rdy and en with the output block, its strobe held low
xout vdd 0 outp outn low en rdy sd midlos_out

* Wire estimates of the slicer's top level
cw_ibias ibias 0 6f
cw_vcml vcml 0 8f
cw_rdy rdy 0 4f

.control
option num_threads=1
save v(en) v(rdy) v(xbias.detect) @n.xbias.xm5.nsg13_lv_pmos[ids]
foreach window_end $&first_stop $&stop_at
  tran $&tmax $window_end 0 $&tmax

  * Check that en rose, then read rdy against half the supply
  * A measure that fails keeps the value set before it, so each starts from -1 and is checked.
  let en_rise = -1
  meas tran en_rise when v(en)=$&half_vdd rise=1
  if en_rise < 0
    echo "ready_mismatch: en never rose through half the supply"
    quit 1
  end
  let rdy_top = -1
  meas tran rdy_top max v(rdy) from=$&en_rise to=$window_end
  if rdy_top < 0
    echo "ready_mismatch: the measure of rdy after en failed"
    quit 1
  end
  if rdy_top >= $&half_vdd
    break
  end
  echo "ready_mismatch: rdy still low at $window_end s"
end

let detect = v(xbias.detect)
let detect_end_v = detect[length(detect) - 1]
print detect_end_v
* The tail current at the end of the run, four times the drain current of the bias output device
let tail = 4e6 * abs(@n.xbias.xm5.nsg13_lv_pmos[ids])
let tail_end_ua = tail[length(tail) - 1]
print tail_end_ua

* Count this sample as not ready if rdy stayed below half the supply for the whole 1 us
if rdy_top < $&half_vdd
  let rdy_missing = 1
  print rdy_missing
  echo "ready_mismatch: rdy did not rise within 1 us of en, so no rdy delay is printed"
else
  let rdy_missing = 0
  print rdy_missing
  let rdy_rise = -1
  meas tran rdy_rise when v(rdy)=$&half_vdd rise=1 from=$&en_rise
  if rdy_rise < 0
    echo "ready_mismatch: the measure of the rdy edge failed"
    quit 1
  end
  let rdy_delay_ns = (rdy_rise - en_rise) * 1e9
  print rdy_delay_ns
  * The tail current at the rdy edge against its value at the end of the run
  let tail_at_rdy = -1
  meas tran tail_at_rdy find tail at=$&rdy_rise
  if tail_at_rdy < 0
    echo "ready_mismatch: the measure of the tail current at the rdy edge failed"
    quit 1
  end
  let rdy_tail_pct = 100 * tail_at_rdy / tail_end_ua
  print rdy_tail_pct
end

* Find the margin of the settled detector
* The current drawn from detect that pulls it to half the supply, over the current of XM6,
* swept from -0.5 to 1.5 uA.
* A negative margin is the current that must be added before detect rises at all.
alter ven_dc dc = $&full_vdd
dc ipull -0.5u 1.5u 10n
let pull = -1
meas dc pull when v(xbias.detect)=$&half_vdd fall=1
if pull < -0.1
  echo "ready_mismatch: detect does not pass half the supply over the current sweep"
  quit 1
end
* XM6's current in the operating point at the trip
set pull_value = $&pull
alter ipull dc = $pull_value
op
let source_at_trip = abs(@n.xbias.xm6.nsg13_lv_pmos[ids])
let detect_at_trip = v(xbias.detect)
print detect_at_trip
if source_at_trip <= 0
  echo "ready_mismatch: the measure of the XM6 current failed"
  quit 1
end
let detect_margin = $pull_value / source_at_trip
print detect_margin

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
