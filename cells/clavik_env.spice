.subckt clavik_env dtp dtn iref bp bn ibe en_h vdd vss

* floor reference
xmr0 iref iref vss vss sg13_hv_nmos w=54u l=4u ng=27 as=25.9p ad=25.9p ps=108.96u pd=108.96u $ 27 fingers, two cover the sink drain bias
xmr1 cf iref vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one finger, floor sink near iref/25

* release current
xme0 ibe ibe vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ bias diode, 0.1 ua
xme1 pr ibe vss vss sg13_hv_nmos w=0.5u l=16u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/16, about 6 na
xme2 pr pr vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ wide diode, weak inversion
xme3 vh pr vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/32, sets release time

* class ab bias of the comparison nodes
xmq0 vq ibe vss vss sg13_hv_nmos w=1.5u l=16u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ 3/16 of the bias diode, about 19 na
xmq1 vqa vqa vdd vdd sg13_hv_pmos w=4u l=0.5u ng=4 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ twice an excess diode
xmq2 vq vq vqa vdd sg13_hv_pmos w=20u l=0.5u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ twice a clamp, well on vdd like the clamps

* power-down
xmoff vh en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ hold node to vdd, every output off
xmofc cf en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ keeps the floor attack off
xmofp dtp en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ excess and attack off
xmofn dtn en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ excess and attack off
* vq is pulled up as well: left to its diodes it rose over hundreds of microseconds, and meanwhile the clamps
* conducted from the pulled-up comparison nodes to vss (38 uA at slow just after en fell, 15 uA 100 us later)
xmofq vq en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ clamps off with their sources at vdd

* hold node
xch vdd vh cap_cmim w=63u l=63u $ 6 pf

* hold sense, 0.4 of the hold against i/2 from the splitter
* devices on the comparison nodes put those nodes on their inner, shared diffusions
xmsp dtp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=40.8p ad=22.8p ps=241.36u pd=120.76u $ two output units
xmsn dtn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=40.8p ad=22.8p ps=241.36u pd=120.76u $ two output units
xmsf cf vh vdd vdd sg13_hv_pmos w=60u l=2u as=28.8p ad=28.8p ps=120.96u pd=120.96u $ one unit for the floor
xmcf cf cf vh vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ floor attack diode, well on vdd

* comparison nodes: the diode from vdd takes the excess, the clamp to vss the deficit
xmep dtp dtp vdd vdd sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ short, little gate charge on the node
xmen dtn dtn vdd vdd sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ short, little gate charge on the node
xmkp kp vq dtp vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u $ up to 20 ua at the opposite crest
xmkn kn vq dtn vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u $ up to 20 ua at the opposite crest

* excess copies, 2.5 times, into both outputs
xmxpp bp dtp vdd vdd sg13_hv_pmos w=5u l=0.5u ng=5 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ same finger as the diode
xmxpn bn dtp vdd vdd sg13_hv_pmos w=5u l=0.5u ng=5 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ same finger as the diode
xmxnp bp dtn vdd vdd sg13_hv_pmos w=5u l=0.5u ng=5 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ same finger as the diode
xmxnn bn dtn vdd vdd sg13_hv_pmos w=5u l=0.5u ng=5 as=2.4p ad=2.4p ps=10.96u pd=10.96u $ same finger as the diode

* attack, a quarter of the excess less a threshold, scaled by 1/8 into the hold
* the diode runs at eight times the release current, which keeps its pole above the attack loop's crossing
xmap atk dtp vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ quarter of the diode
xman atk dtn vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ quarter of the diode
xmth atk ibe vss vss sg13_hv_nmos w=0.5u l=16u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ about 6 na, above the idle share of the class ab bias
xmad atk atk vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ attack mirror input
xmav vh atk vss vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ an eighth

* hold margin: each clamp's current returns through an nmos diode, and half of it is set against a threshold;
* while the threshold wins, a 1/64 copy charges the hold. With a steady input the hold settles where the active
* node's clamp still carries about 30 na, and its excess diode about 11 na against 8 na at the floor (fast, -1 ua),
* so the excess copies pass little of the signal. At the floor each node lacks 0.4 of the floor less the
* pin's offset (about 45 na on the n side at fast), more than the threshold needs, so the floor stays iref/5.
xmkdp kp kp vss vss sg13_hv_nmos w=16u l=2u ng=4 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ clamp return, up to 20 ua
xmkdn kn kn vss vss sg13_hv_nmos w=16u l=2u ng=4 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ clamp return, up to 20 ua
xmkcp tp kp vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half the clamp current
xmkcn tn kn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ half the clamp current
xmtp tp pr vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ threshold, about 130 releases, 25 to 36 na
xmtn tn pr vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=7.68p ad=7.68p ps=32.96u pd=32.96u $ threshold, about 130 releases, 25 to 36 na
xmdp tp tp vss vss sg13_hv_nmos w=32u l=8u ng=4 as=15.36p ad=15.36p ps=64.96u pd=64.96u $ takes what the threshold has over the clamp
xmdn tn tn vss vss sg13_hv_nmos w=32u l=8u ng=4 as=15.36p ad=15.36p ps=64.96u pd=64.96u $ takes what the threshold has over the clamp
xmvp vh tp vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/64 of the diode by size (1/86 as simulated at fast, -1 ua), slow against the signal
xmvn vh tn vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/64 of the diode by size (1/86 as simulated at fast, -1 ua), slow against the signal

* outputs
xmbp bp vh vdd vdd sg13_hv_pmos w=300u l=2u ng=5 as=144p ad=144p ps=600.96u pd=600.96u $ five units
xmbn bn vh vdd vdd sg13_hv_pmos w=300u l=2u ng=5 as=144p ad=144p ps=600.96u pd=600.96u $ five units

* wire load estimate
xcp1 dtp vss cparasitic c=10f
xcp2 dtn vss cparasitic c=10f
xcp3 cf vss cparasitic c=10f
xcp4 vh vss cparasitic c=20f
xcp5 atk vss cparasitic c=5f
xcp6 vq vss cparasitic c=5f
xcp7 tp vss cparasitic c=5f
xcp8 tn vss cparasitic c=5f
.ends clavik_env
