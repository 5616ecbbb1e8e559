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
XM3 outn outp mid_n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 outp outn mid_p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset to vdd
XM7 outn phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 outp phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 mid_n phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 mid_p phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire estimates
CW1 outp vss 4f
CW2 outn vss 4f

.ends midlos_latch
