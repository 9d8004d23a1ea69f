.subckt clavik_env sa iref bp bn ibe en_h vdd vss

* floor reference
xmr0 iref iref vss vss sg13_hv_nmos w=54u l=4u ng=27 as=25.9p ad=25.9p ps=108.96u pd=108.96u $ 27 fingers, two cover the sink drain bias
xmr1 cf iref vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one finger, floor sink near iref/25

* release current
xme0 ibe ibe vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ bias diode, 0.1 ua
xme1 pr ibe vss vss sg13_hv_nmos w=0.5u l=16u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/16, about 6 na
xme2 pr pr vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ wide diode, weak inversion
xme3 vh pr vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 1/32, sets release time

* power-down
xmoff vh en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ hold node to vdd, every output off
xmofs sa en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ keeps the attack follower off
xmofc cf en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ keeps the attack follower off

* hold node
xch vdd vh cap_cmim w=63u l=63u $ 6 pf, with the unit gates sets release near 3 ms

* comparators, sense against input and diode attack
xms1 sa vh vdd vdd sg13_hv_pmos w=114u l=2u ng=2 as=54.7p ad=54.7p ps=228.96u pd=228.96u $ one unit less 5 %, covers the droop between crests
xms2 cf vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ one unit for the floor
xmc1 sa sa vh vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ attack diode, well on vdd so sa above vh never forward biases it
xmc2 cf cf vh vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ attack diode

* outputs, five units each
xmp1 bp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmp2 bp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmp3 bp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmp4 bp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmp5 bp vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmn1 bn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmn2 bn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmn3 bn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmn4 bn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit
xmn5 bn vh vdd vdd sg13_hv_pmos w=120u l=2u ng=2 as=57.6p ad=57.6p ps=240.96u pd=240.96u $ output unit

* wire load estimate
xcp1 sa vss cparasitic c=20f
xcp2 cf vss cparasitic c=10f
xcp3 vh vss cparasitic c=20f
.ends clavik_env
