* midlos tail bias

.subckt midlos_bias vdd vss en ibias vcml rdy

* buffer enable
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEBP enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size, drives only gates and the pulse timer
XMEBN enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set the loop current
* The loop runs at 2.6 uA on small PMOS gates, so that it settles soon after the kick. In the
* whole slicer its slowest mode decays in 8 ns at tt and 17 ns at ss_cold, where a loop of
* 0.65 uA on 2 um PMOS gates and a mirror of eight took 75 ns.
XM1 gaten gaten vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 10 at 2.6 uA, tt, 15 at ss_cold
XM2 gatep gaten source vss sg13_lv_nmos w=4u l=2u ng=4 as=0.91p ad=0.91p ps=6.82u pd=6.82u ; K = 4
XR1 source rfoot vss rppd w=0.5u l=75u ; 39 kOhm sets 2.6 uA at tt, 0.1 V across it
XMR1S rfoot enbuf vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens the loop in power-down, where XMCP holds gatep at vdd and XM2 would leak through XR1
XM3 gaten gatep vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 8 at tt, 0.65 V across it at ss_cold
XM4 gatep gatep vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror the output
XM5 ibias gatep vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the width of XM4 in one finger, 4.9 uA at tt (a 19.5 uA tail)

* detect ready
* XM6 sources half the loop current into detect. XM7, on XM1's gate at a third of its current
* density, sinks more than that while the loop current is low. Its resistor, 2.9 times XR1,
* holds it to 0.68 to 0.70 of XM6's current once the loop has settled, so detect rises with
* about 0.30 of XM6's current to spare against mismatch. On the way up rdy rises when the tail
* current is at 89 to 102% of its settled value (tt, ss_cold, ff_hot, mismatch off).
XM6 detect gatep vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XM4 by length, 2 um2 for matching
XM7 detect gaten detsource vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 x XM1 at half the current
XR2 detsource dfoot vss rppd w=0.5u l=214u ; 111 kOhm at tt
XMR2S dfoot enbuf vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XMR1S

* hold detect low while the loop is stopped
* A long PMOS (0.45 to 0.71 uA over the corners) against a copy of XM1 marks the loop as stopped
* below a fifth to a third of its current. detect would otherwise keep its charge with en high
* and the loop stopped, so rdy could stay high. Its gate is tied, not switched with en, because
* an enable edge on a long gate kicks such a weak node by 0.7 to 1.5 V.
XML1 stopped vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML2 stopped gaten vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3 detect stopped vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer rdy
XMRDP readyb detect vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRDN readyb detect vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRBP rdy readyb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN rdy readyb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kick the loop while enabled and its PMOS side is off
* The kick is about 1 uA into the NMOS diode XM1, less than the loop's own current at each
* corner, so it cannot drive the loop far past its settled current however late it stops.
* XM2 then pulls gatep down until the PMOS side conducts, and the kick stops there. A kick on
* gatep itself, held until rdy, drove the tail current to 6 to 12 times its settled value.
XMPS pstarted gatep vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 x XM4 against XMPR trips at a tenth to a fifth of the loop current
XMPR pstarted vdd vss vss sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.6 to 1.05 uA over the corners and crossings, gate tied as for XML1
XMSP1 startmid pstarted vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 start enb startmid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 start enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN2 start pstarted vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP startb start vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN startb start vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM8 gaten startb vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long for about 1 uA

* clamp the gates and vcml in power-down
XMCP gatep en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN gaten enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCO ibias enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCD detect enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCV vcml enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties the 2 pF in about 10 ns, where the divider took microseconds and the latch leaked with it

* divide vdd for vcml, 13 of 18 units
XMDS divtop enb vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, leaks 3 nA at ff_hot, 0.8 kOhm against the 480 kOhm divider
XRD1 divtop div1 vss rppd w=0.5u l=51.6u
XRD2 div1 div2 vss rppd w=0.5u l=51.6u
XRD3 div2 div3 vss rppd w=0.5u l=51.6u
XRD4 div3 div4 vss rppd w=0.5u l=51.6u
XRD5 div4 vcml vss rppd w=0.5u l=51.6u
XRD6 vcml div6 vss rppd w=0.5u l=51.6u
XRD7 div6 div7 vss rppd w=0.5u l=51.6u
XRD8 div7 div8 vss rppd w=0.5u l=51.6u
XRD9 div8 div9 vss rppd w=0.5u l=51.6u
XRD10 div9 div10 vss rppd w=0.5u l=51.6u
XRD11 div10 div11 vss rppd w=0.5u l=51.6u
XRD12 div11 div12 vss rppd w=0.5u l=51.6u
XRD13 div12 div13 vss rppd w=0.5u l=51.6u
XRD14 div13 div14 vss rppd w=0.5u l=51.6u
XRD15 div14 div15 vss rppd w=0.5u l=51.6u
XRD16 div15 div16 vss rppd w=0.5u l=51.6u
XRD17 div16 div17 vss rppd w=0.5u l=51.6u
XRD18 div17 vss vss rppd w=0.5u l=51.6u
XC1 vcml vss cap_cmim w=36.5u l=36.5u ; 2 pF absorbs the latch reset kickback

* time the precharge pulse
XRP enbuf delayed vss rppd w=0.5u l=156u ; 45 ns pulse at tt, 60 ns at ss_cold
XCP delayed vss cap_cmim w=22.4u l=22.4u
XMPP1 pulsemid enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP2 pulse delayed pulsemid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN1 pulse enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPN2 pulse delayed vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sharpen the pulse edges
XMPBP prechargeb pulse vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBN prechargeb pulse vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP precharge prechargeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size, drives XMTN alone
XMPDN precharge prechargeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* precharge from a 20 kOhm copy of the divider
* The bottom is tied to vss, so the copy rests at ground outside the pulse. The top switch is
* long, because it holds off vdd in power-down, and its resistance shifts the copy's ratio by
* 0.5%, a few mV of vcml that the divider corrects after the pulse.
XMFP fasttop prechargeb vdd vdd sg13_lv_pmos w=36u l=0.26u ng=6 as=7.74p ad=7.74p ps=44.58u pd=44.58u ; 107 Ohm at tt, leaks 24 nA at ff_hot
XRF1 fasttop fast1 vss rppd w=1u l=4.02u
XRF2 fast1 fast2 vss rppd w=1u l=4.02u
XRF3 fast2 fast3 vss rppd w=1u l=4.02u
XRF4 fast3 fast4 vss rppd w=1u l=4.02u
XRF5 fast4 fastmid vss rppd w=1u l=4.02u
XRF6 fastmid fast6 vss rppd w=1u l=4.02u
XRF7 fast6 fast7 vss rppd w=1u l=4.02u
XRF8 fast7 fast8 vss rppd w=1u l=4.02u
XRF9 fast8 fast9 vss rppd w=1u l=4.02u
XRF10 fast9 fast10 vss rppd w=1u l=4.02u
XRF11 fast10 fast11 vss rppd w=1u l=4.02u
XRF12 fast11 fast12 vss rppd w=1u l=4.02u
XRF13 fast12 fast13 vss rppd w=1u l=4.02u
XRF14 fast13 fast14 vss rppd w=1u l=4.02u
XRF15 fast14 fast15 vss rppd w=1u l=4.02u
XRF16 fast15 fast16 vss rppd w=1u l=4.02u
XRF17 fast16 fast17 vss rppd w=1u l=4.02u
XRF18 fast17 vss vss rppd w=1u l=4.02u

* connect the precharge tap
* The tap is switched, not the divider ends, because the divider's own switches dump
* about 100 fC into vcml when they open.
XMTP vcml prechargeb fastmid vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; 1.5 kOhm at ss_cold, where the NMOS half is off near 0.78 V
XMTN vcml precharge fastmid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* estimate wire loads
CW1 ibias vss 20f
CW2 vcml vss 20f

.ends midlos_bias
