* clavik channel: wiring of the blocks, with estimated wire loads between them
.include clavik_ctrl.spice
.include clavik_shift.spice
.include clavik_bias.spice
.include clavik_split.spice
.include clavik_env.spice
* clavik_core brings clavik_half, which is listed with it in the sign-off configuration
.include clavik_core.spice
.include clavik_sub.spice

.subckt clavik_top iin iref en trim0 trim1 trim2 outp outn vdd vddd vss
xctrl en trim0 trim1 trim2 en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vddd vss clavik_ctrl
xshift en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7
+ en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 vddd vdd vss clavik_shift
xbias en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7
+ i2p i2n i3p i3n icm ibc ibs ibsp ibe vc vdd vss clavik_bias
xsplit iin ap an dtp dtn ibsp vdd vss clavik_split
xenv dtp dtn iref ap an ibe en_h vdd vss clavik_env
xcore ap an op on i2p i2n i3p i3n ibc vc vss clavik_core
xsub op on outp outn icm ibs vdd vss clavik_sub

* wire loads
xwire_iin iin vss cparasitic c=20f
xwire_ap ap vss cparasitic c=15f
xwire_an an vss cparasitic c=15f
xwire_op op vss cparasitic c=15f
xwire_on on vss cparasitic c=15f
xwire_outp outp vss cparasitic c=20f
xwire_outn outn vss cparasitic c=20f
xwire_dtp dtp vss cparasitic c=10f
xwire_dtn dtn vss cparasitic c=10f
xwire_vc vc vss cparasitic c=15f
.ends clavik_top
