.subckt clavik_sub op on outp outn icm ibs vdd vss

* common-mode reference
XRR1 vdd r1 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR2 r1 r2 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR3 r2 r3 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR4 r3 r4 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR5 r4 r5 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR6 r5 r6 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR7 r6 r7 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR8 r7 r8 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR9 r8 r9 vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XRR10 r9 sr vss rppd w=0.5u l=100u ; ten in series, ten times the side resistor
XMR icm icm sr vdd sg13_hv_pmos w=8u l=16u as=3.84p ad=3.84p ps=16.96u pd=16.96u ; large against flicker

* cascode bias
XMBS ibs ibs vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; long for matching
XMBM kb ibs vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; copy of ibs
XMK1 k1 k1 vdd vdd sg13_hv_pmos w=1u l=20u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; weak so the cascode gate sits low
XMK2 kb kb k1 k1 sg13_hv_pmos w=1u l=20u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; weak so the cascode gate sits low

* side P input diode and copies
* the cascoded nmos mirror keeps the cross copy's drain at its diode's voltage, because at the floor the
* mirror runs in weak inversion, where 1.5 V more drain voltage made the copy 7 % larger
XMDP1 op op vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=15.36p ad=15.36p ps=67.84u pd=67.84u ; four units, sets the quarter copies
XMQP sp op vdd vdd sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u ; one unit for a quarter
XMXP ncp op vdd vdd sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u ; one unit for a quarter
XMNP ndp ndp vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; long for matching
XMCP ncp ncp ndp vss sg13_hv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; stacked diode sets the cascode gate
XMMP mp ndp vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; same as its diode
XMOP sn ncp mp vss sg13_hv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; holds the copy's drain at the diode's

* side P common-mode source and cascode
XRAP vdd ap vss rppd w=0.5u l=100u ; 51 kohm sets the white noise
XMAP1 sp icm ap vdd sg13_hv_pmos w=80u l=16u ng=10 as=38.4p ad=38.4p ps=169.6u pd=169.6u ; ten units, large against flicker
XMKP outp kb sp sp sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; wide enough for 23 ua
XWP1 sp vss cparasitic c=20f ; estimated wire load
XWP2 op vss cparasitic c=10f ; estimated wire load
XWP3 ndp vss cparasitic c=10f ; estimated wire load

* side N input diode and copies
XMDN1 on on vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=15.36p ad=15.36p ps=67.84u pd=67.84u ; four units, sets the quarter copies
XMQN sn on vdd vdd sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u ; one unit for a quarter
XMXN ncn on vdd vdd sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u ; one unit for a quarter
XMNN ndn ndn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; long for matching
XMCN ncn ncn ndn vss sg13_hv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; stacked diode sets the cascode gate
XMMN mn ndn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; same as its diode
XMON sp ncn mn vss sg13_hv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; holds the copy's drain at the diode's

* side N common-mode source and cascode
XRAN vdd an vss rppd w=0.5u l=100u ; 51 kohm sets the white noise
XMAN1 sn icm an vdd sg13_hv_pmos w=80u l=16u ng=10 as=38.4p ad=38.4p ps=169.6u pd=169.6u ; ten units, large against flicker
XMKN outn kb sn sn sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u ; wide enough for 23 ua
XWN1 sn vss cparasitic c=20f ; estimated wire load
XWN2 on vss cparasitic c=10f ; estimated wire load
XWN3 ndn vss cparasitic c=10f ; estimated wire load
XWK kb vss cparasitic c=10f ; estimated wire load
XWR icm vss cparasitic c=10f ; estimated wire load
.ends clavik_sub
