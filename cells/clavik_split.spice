.subckt clavik_split iin sp sn dtp dtn ibsp vdd vss

* bias reference
xmb0 ibsp ibsp vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u $ input diode, 0.1 ua
xmb1 pb ibsp vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u $ 1:1 into pmos reference
xmbp pb pb vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u $ pmos reference diode, 0.1 ua
xmt1 tail1 pb vdd vdd sg13_hv_pmos w=10u l=4u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ main amplifier tail, 0.5 ua, matched to the smaller miller capacitor
xmt2 tail2 pb vdd vdd sg13_hv_pmos w=6u l=4u as=2.88p ad=2.88p ps=12.96u pd=12.96u $ regulator tail, 0.3 ua keeps the regulator's margin at -20 ua
xmtf b pb vdd vdd sg13_hv_pmos w=8u l=4u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ follower bias, 0.4 ua for a fast b
xmtr r2 pb vdd vdd sg13_hv_pmos w=8u l=4u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ replica follower bias, 0.4 ua
xmtc vc pb vdd vdd sg13_hv_pmos w=4.14u l=4u as=1.987p ad=1.987p ps=9.24u pd=9.24u $ class ab reference, 0.2 ua
xmtq r1 pb vdd vdd sg13_hv_pmos w=2.07u l=4u as=0.994p ad=0.994p ps=5.1u pd=5.1u $ class ab reference, 0.1 ua
xmtn vcn2 pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ nmos cascode bias, 25 na
xmb2 vcp ibsp vss vss sg13_hv_nmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ pmos cascode bias, 25 na

* cascode bias stacks
xmcp1 vcpm vcpm vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ upper diode, sets cascode headroom
xmcp2 vcp vcp vcpm vcpm sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ lower diode
xmcn1 vcn2 vcn2 vcnm vss sg13_hv_nmos w=1u l=6u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ upper diode
xmcn2 vcnm vcnm vss vss sg13_hv_nmos w=1u l=6u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ lower diode

* input level shifters, hold iin near 50 mv
xtl1 s1 pb vdd vdd sg13_hv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ shifter bias, 50 na
xtl2 s2 pb vdd vdd sg13_hv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ shifter bias, 50 na
xtl3 s3 pb vdd vdd sg13_hv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ shifter bias, 50 na
xls1 vss iin s1 s1 sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ pin side, weak inversion
xls2 vss vss s2 s2 sg13_hv_pmos w=1.2u l=1u as=0.576p ad=0.576p ps=3.36u pd=3.36u $ sets the offset, 50 mv at the pin
xls3 vss na s3 s3 sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches xls1

* main amplifier
xma1 da s1 tail1 tail1 sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ input pair
xma2 o s2 tail1 tail1 sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ input pair
xml1 da da vss vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ load
xml2 o da vss vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ load
xcm iin o cap_cmim w=16u l=16u $ miller, 0.39 pf against the pair's higher idle gm
xmf vss o b b sg13_hv_pmos w=40u l=0.5u ng=4 as=19.2p ad=19.2p ps=80.96u pd=80.96u $ follower carries ix

* class ab output pair and translinear bias
* the pair idles near 0.6 ua, so its gm against the pin capacitance keeps the inductive lift at the pin small
xmn iin o vss vss sg13_hv_nmos w=20u l=1u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ 20 ua sink in triode at 50 mv
xmx gp vc b vss sg13_hv_nmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u $ sets ip from vc - b, wide for hot corner range
xmnr r1 r1 vss vss sg13_hv_nmos w=5u l=1u as=2.4p ad=2.4p ps=10.96u pd=10.96u $ quarter of mn
xmfr vss r1 r2 r2 sg13_hv_pmos w=40u l=0.5u ng=4 as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches xmf
xmxr vc vc r2 vss sg13_hv_nmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u $ matches mx
xmpd gp gp vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ quarter of mp, keeps the gp pole fast
xmp dp gp vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ 20 ua source, 1 um long for flicker noise
xmpc iin vcp dp dp sg13_hv_pmos w=16u l=0.5u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ cascode, fixes mp drain

* positive part replicas, drains regulated to iin
xmna na o vss vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ half replica of mn
xmnb nb o vss vss sg13_hv_nmos w=20u l=1u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ replica of mn
xmnd nd o vss vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ half replica of mn, detector
xmca ka vcn na vss sg13_hv_nmos w=5u l=0.5u ng=2 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ short cascode, regulated
xmcb kb vcn nb vss sg13_hv_nmos w=10u l=0.5u ng=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ short cascode, regulated
xmcd kd vcn nd vss sg13_hv_nmos w=5u l=0.5u ng=2 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ matches xmca
xmka gpm vcn2 ka vss sg13_hv_nmos w=20u l=1u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ second cascode, wide for headroom
xmkb sn vcn2 kb vss sg13_hv_nmos w=40u l=1u ng=8 as=19.2p ad=19.2p ps=80.96u pd=80.96u $ second cascode
xmkd dtp vcn2 kd vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches xmka

* drain regulator
xmr1 dr s1 tail2 tail2 sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ input pair
xmr2 vcn s3 tail2 tail2 sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ input pair
xmr3 dr dr vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ narrow load lifts dr near vcn
xmr4 vcn dr vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ matches xmr3

* negative part replicas, the last to dtp
xmpa dpa gp vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ replica of mp
xmpb dpb gp vdd vdd sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half replica of mp
xmpac sn vcp dpa dpa sg13_hv_pmos w=16u l=0.5u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ matches mpc
xmpbc gnm vcp dpb dpb sg13_hv_pmos w=8u l=0.5u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half of mpc
xmpe dtp gp vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half replica to the detector, no room for a cascode below its node

* pmos mirror, positive part to sp and dtn
xmpm dpm gpm vdd vdd sg13_hv_pmos w=16u l=1u as=7.68p ad=7.68p ps=32.96u pd=32.96u $ half of xmpo
xmpmc gpm vcp dpm dpm sg13_hv_pmos w=16u l=0.5u as=7.68p ad=7.68p ps=32.96u pd=32.96u $ input cascode, equal drains
xmpo dpo gpm vdd vdd sg13_hv_pmos w=32u l=1u ng=2 as=15.36p ad=15.36p ps=64.96u pd=64.96u $ twice xmpm
xmpoc sp vcp dpo dpo sg13_hv_pmos w=32u l=0.5u ng=2 as=15.36p ad=15.36p ps=64.96u pd=64.96u $ output cascode
xmpf dtn gpm vdd vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ half copy to the detector, uncascoded like xmpe

* nmos mirror, negative part to sp and dtn
xmnm dnm gnm vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half of xmno1, long for flicker noise
xmnmc gnm vcn2 dnm vss sg13_hv_nmos w=8u l=1u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ input cascode, equal drains
xmno1 dno1 gnm vss vss sg13_hv_nmos w=16u l=2u ng=4 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ twice xmnm
xmne dne gnm vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half copy to the detector, same as xmnm
xmno1c sp vcn2 dno1 vss sg13_hv_nmos w=16u l=1u ng=4 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ output cascode
xmnec dtn vcn2 dne vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as xmnmc

* wire load estimate
xcp1 o vss cparasitic c=10f
xcp2 b vss cparasitic c=20f
xcp3 gp vss cparasitic c=10f
xcp4 vcn vss cparasitic c=10f
xcp5 gpm vss cparasitic c=10f
xcp6 gnm vss cparasitic c=10f
xcp7 s1 vss cparasitic c=5f
.ends clavik_split
