midlos latch offset through the storage capacitors
* Run by hand outside CI, so the deck keeps its own .lib lines. Swap the sections, .temp and vdd for ss_cold.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/midlos_latch.spice
.temp 27
.param vdd=1.2

* Drive the plates like the preamplifier
.param vcm_drive={vdd-0.37}
.csparam vcm={vdd-0.37}
vdd vdd 0 {vdd}
vss vss 0 0
vcml vcml 0 {0.72*vdd}
vdp drive_p 0 PULSE({vcm_drive} {vcm_drive} 12n 0.5n 0.5n 100n 200n)
vdn drive_n 0 PULSE({vcm_drive} {vcm_drive} 12n 0.5n 0.5n 100n 200n)

* Store, reset, release the plates, then strobe at 20 ns
vl phi_l 0 PWL(0 0 0.3n 0 0.5n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd})
vc1 phi_c1 0 PWL(0 {vdd} 11n {vdd} 11.2n 0)
vc1b phi_c1b 0 PWL(0 0 11n 0 11.2n {vdd})

* Storage capacitors and plate switches as in the preamplifier
XC1A lp drive_p cap_cmim w=5.72u l=5.72u
XC1B lp drive_p cap_cmim w=5.72u l=5.72u
XC2A ln drive_n cap_cmim w=5.72u l=5.72u
XC2B ln drive_n cap_cmim w=5.72u l=5.72u
XMPN lp phi_c1 vcml vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP lp phi_c1b vcml vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNN ln phi_c1 vcml vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNP ln phi_c1b vcml vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CW1 lp vss 2f
CW2 ln vss 2f

* Latch with its SR latch load
XLAT vdd vss phi_l lp ln outp outn midlos_latch
XN1 q outp qb vdd vss sg13g2_nand2_1
XN2 qb outn q vdd vss sg13g2_nand2_1

.control
option num_threads=1
save outp outn
set samples = 30
set sum = 0
set squares = 0
let sample = 1
while sample <= $samples

* Draw the mismatch of this seed
  setseed $&sample
  mc_source

* Bisect the drive difference at the plates
  let low = -0.04
  let high = 0.04
  let step = 0
  while step < 13
    let mid = (low + high) / 2
    let up = vcm + mid / 2
    let down = vcm - mid / 2
    alter @vdp[pulse] = [ $&vcm $&up 12n 0.5n 0.5n 100n 200n ]
    alter @vdn[pulse] = [ $&vcm $&down 12n 0.5n 0.5n 100n 200n ]
    tran 0.02n 22.5n
    let diff = v(outp) - v(outn)
    meas tran decision find diff at=22.4n
    if decision > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
    destroy all
  end

* Keep the running sums
  let offset = (low + high) / 2
  echo offset_seed_$&sample = $&offset
  let total = $sum + offset
  let total2 = $squares + offset * offset
  set sum = $&total
  set squares = $&total2
  let sample = sample + 1
end

let offset_mean = $sum / $samples
let offset_sigma = sqrt(($squares - $samples * offset_mean * offset_mean) / ($samples - 1))
echo offset_mean = $&offset_mean
echo offset_sigma = $&offset_sigma
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
