* midlos StrongARM latch

.subckt midlos_latch vdd vss phi_l inp inn outp outn

* Tail switch
XMT tail phi_l vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u

* Input pair
XM1A mid_n inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; W L of 2.4 um2 a side for 3.6 mV sigma
XM1B mid_n inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XM2A mid_p inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XM2B mid_p inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u

* Cross-coupled pairs
XM3 node_n node_p mid_n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 node_p node_n mid_p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 node_n node_p vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 node_p node_n vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset to vdd
XM7 node_n phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 node_p phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 mid_n phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 mid_p phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffer the outputs
* The buffers keep the SR latch off the regenerating nodes, because its NAND inputs
* load node_p and node_n unequally with the stored state and gave 11 mV of hysteresis.
XM11 buf_p node_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 buf_p node_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 outp buf_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 outp buf_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 buf_n node_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 buf_n node_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 outn buf_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 outn buf_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire estimates
CW1 outp vss 4f
CW2 outn vss 4f

.ends midlos_latch
