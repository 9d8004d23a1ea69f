* start-up view of the channel: the control logic, the shifters and the bias generator, with the blocks that the
* bias lines feed reduced to their input devices; the core and the subtractor stay whole, since the core's
* collectors are held by the start-up row and the subtractor's reference draws the common-mode current
.subckt clavik_start en trim0 trim1 trim2 outp outn vdd vddd vss
xctrl en trim0 trim1 trim2 en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vddd vss clavik_ctrl
xshift en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7
+ en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 vddd vdd vss clavik_shift
xbias en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7
+ i2p i2n i3p i3n icm ibc ibs ibsp ibe vc vdd vss clavik_bias
xcore ap an op on i2p i2n i3p i3n ibc vc vss clavik_core
xsub op on outp outn icm ibs vdd vss clavik_sub

* splitter bias inputs, drains on vdd in place of their pmos diodes
xmb0 ibsp ibsp vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u $ xmb0 of clavik_split
xmb1 vdd ibsp vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u $ xmb1 of clavik_split
xmb2 vdd ibsp vss vss sg13_hv_nmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ xmb2 of clavik_split

* detector bias inputs and power-down gates
xme0 ibe ibe vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ xme0 of clavik_env
xme1 vdd ibe vss vss sg13_hv_nmos w=0.5u l=16u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ xme1 of clavik_env
xmq0 vdd ibe vss vss sg13_hv_nmos w=1.5u l=16u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ xmq0 of clavik_env
xmth vdd ibe vss vss sg13_hv_nmos w=0.5u l=16u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ xmth of clavik_env
xmoff vdd en_h vdd vdd sg13_hv_pmos w=2u l=0.5u ng=4 as=0.96p ad=0.96p ps=7.84u pd=7.84u $ gates of four of the five power-down switches of clavik_env

* wire loads as in the channel
xwire_ap ap vss cparasitic c=15f
xwire_an an vss cparasitic c=15f
xwire_op op vss cparasitic c=15f
xwire_on on vss cparasitic c=15f
xwire_outp outp vss cparasitic c=20f
xwire_outn outn vss cparasitic c=20f
.ends clavik_start
