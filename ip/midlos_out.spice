* midlos output latch

.subckt midlos_out vdd vss outp outn phi_l en rdy sd

* delay rdy for the reset release
XMY1 rdy_slowb rdy vdd vdd sg13_lv_pmos w=0.3u l=1.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L, about 1 ns for the pair
XMY2 rdy_slowb rdy vss vss sg13_lv_nmos w=0.15u l=1.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMY3 rdy_late rdy_slowb vdd vdd sg13_lv_pmos w=0.3u l=1.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMY4 rdy_late rdy_slowb vss vss sg13_lv_nmos w=0.15u l=1.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear the ready flip-flops while en or rdy is low
* rdy clears them at once, but the reset is released only after the delayed copy of rdy has
* risen, so the first flip-flop's data is settled before its reset lets go.
XMR1 resetn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 resetn rdy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2B resetn rdy_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3 resetn en rseries vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three in series
XMR4 rseries rdy rlate vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMR4B rlate rdy_late vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMR5 reset_b resetn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMR6 reset_b resetn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* register rdy twice on phi_l
XFF1 ready1 ready1_n phi_l rdy reset_b vdd vss sg13g2_dfrbp_1
XFF2 release clear phi_l ready1 reset_b vdd vss sg13g2_dfrbp_1

* release only while the flip-flops are out of reset
* The clear reaches the SR latch through gates, so it acts on a supply ramp before the
* flip-flops' own reset has pulled their outputs down.
XMN1 nor_mid clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 released resetn nor_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 released clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 released resetn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 hold released vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6 hold released vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set from outn unless cleared
XMS1 sset outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS2 latch hold sset vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS3 latch latch_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS4 latch latch_b sfeed vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS5 sfeed outn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS6 sfeed hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset from outp, or hold reset while cleared
XMQ1 latch_b outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ2 latch_b latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ3 latch_b released vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ4 latch_b outp rtop vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQ5 rtop latch rmid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQ6 rmid released vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* buffer the latch to sd
XMB1 sd_b latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2 sd_b latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 sd sd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 fF of route and a flip-flop input
XMB4 sd sd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates, about 20 um from the core and 20 um to the pin
CW1 outp vss 3f
CW2 outn vss 3f
CW3 phi_l vss 3f
CW4 sd vss 3f

.ends midlos_out
