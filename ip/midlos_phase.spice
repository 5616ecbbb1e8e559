* midlos phase generator

.subckt midlos_phase vdd vss clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb

* gate the clock at the first stage
XMI1 ckb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2 ckb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI3 ckb clk gate vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI4 gate en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI5 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI6 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* invert en
XMI7 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI8 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive phi_l and phi_lb
XML1 lnot ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 lnot ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3 phi_l lnot vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 fF of latch clock, about 0.1 ns edges at tt
XML4 phi_l lnot vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 phi_lb phi_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML6 phi_lb phi_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay the clock by about 1 ns at the rising edge and 2 ns at the falling edge
* The falling edge takes the longer devices, so the plates stay held while the latch reset
* kickback, which follows the last decision, settles out of them.
XMD1 early1 ck vdd vdd sg13_lv_pmos w=0.3u l=2.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets the delay, one rise and one fall per edge
XMD2 early1 ck vss vss sg13_lv_nmos w=0.15u l=1.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3 early2 early1 vdd vdd sg13_lv_pmos w=0.3u l=1.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4 early2 early1 vss vss sg13_lv_nmos w=0.15u l=2.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD5 d1b early2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD6 d1b early2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD7 d1 d1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD8 d1 d1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay by another 1 ns
XMD9 late1 d1 vdd vdd sg13_lv_pmos w=0.3u l=1.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD10 late1 d1 vss vss sg13_lv_nmos w=0.15u l=1.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD11 late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=1.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD12 late2 late1 vss vss sg13_lv_nmos w=0.15u l=1.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD13 d2b late2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD14 d2b late2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD15 d2 d2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD16 d2 d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay the feedback for break before make
XMF1 anot phi_a vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; adds about 0.3 ns of non-overlap at tt
XMF2 anot phi_a vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF3 aseen anot vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF4 aseen anot vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF5 c2not phi_c2 vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF6 c2not phi_c2 vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF7 c2seen c2not vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF8 c2seen c2not vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* amplify phase, held off until phi_c2 has opened
XMA1 anor c2seen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA2 amp d2 anor vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA3 amp d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA4 amp c2seen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* store phases, held off until phi_a has opened
* en low forces store high, so phi_c2 closes and phi_a opens after it in power-down. Both
* preamplifier gates then follow the tap line to vss, and the stack middles are driven.
* phi_a may overlap phi_c2 for about a nanosecond as power-down begins.
XMS1 c1nor aseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS2 plate d1b c1nor vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS3 plate d1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS4 plate aseen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS5 c2nor aseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS6 store d2b c2nor vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS9 store en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS7 store d2b sfoot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS8 store aseen sfoot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS10 sfoot en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice XMS7, shared by both pull-downs

* delay the store phase by about 3 ns
XMP1 pulse1 store vdd vdd sg13_lv_pmos w=0.3u l=2.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two long stages cost less charge than four short ones
XMP2 pulse1 store vss vss sg13_lv_nmos w=0.15u l=2.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 pulse2 pulse1 vdd vdd sg13_lv_pmos w=0.3u l=2.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 pulse2 pulse1 vss vss sg13_lv_nmos w=0.15u l=2.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5 pulse3 pulse2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 pulse3 pulse2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP7 ended pulse3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP8 ended pulse3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* equalize for the pulse, or for all of phi_c2 with nocal
XMN1 nocalb nocal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 nocalb nocal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3 open ended vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 open nocalb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 open ended nopen vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6 nopen nocalb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN7 equb phi_c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8 equb open vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 equb phi_c2 nequ vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN10 nequ open vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive phi_a and phi_ab
XMAD1 adel amp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAD2 adel amp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAD3 amp vdd apass vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass gate matches the inverter delay of the other side
XMAD4 amp vss apass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAD5 phi_a adel vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMAD6 phi_a adel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAD7 phi_ab apass vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMAD8 phi_ab apass vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive phi_c2 and phi_c2b
XMC1 sdel store vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2 sdel store vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3 store vdd spass vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC4 store vss spass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC5 phi_c2 sdel vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMC6 phi_c2 sdel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC7 phi_c2b spass vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMC8 phi_c2b spass vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive phi_c1 and phi_c1b, held closed while en is low
* The held plate switches tie the latch-side plates to vcml in power-down, where they
* would otherwise float.
XMC9 pdelmid plate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the inverter's PMOS, in series
XMC9B pdel enb pdelmid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMC10 pdel plate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC10B pdel enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC11 plate en ppass vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC12 plate enb ppass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC12B ppass en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC13 phi_c1 pdel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC14 phi_c1 pdel vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMC15 phi_c1b ppass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC16 phi_c1b ppass vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* drive phi_e and phi_eb from the active-low equalize
XME1 edel equb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME2 edel equb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME3 equb vdd epass vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME4 equb vss epass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME5 phi_eb edel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME6 phi_eb edel vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XME7 phi_e epass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME8 phi_e epass vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* wire estimates, about 15 um to the core for each phase
CW1 phi_l vss 3f
CW2 phi_lb vss 1f
CW3 phi_a vss 2f
CW4 phi_ab vss 2f
CW5 phi_c2 vss 2f
CW6 phi_c2b vss 2f
CW7 phi_c1 vss 2f
CW8 phi_c1b vss 2f
CW9 phi_e vss 2f
CW10 phi_eb vss 2f
CW11 ck vss 1f

.ends midlos_phase
