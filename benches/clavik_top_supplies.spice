* clavik channel with one vdd pin for each block, so that a tone can be applied to one block's supply alone
.include ../cells/clavik_ctrl.spice
.include ../cells/clavik_shift.spice
.include ../cells/clavik_bias.spice
.include ../cells/clavik_split.spice
.include ../cells/clavik_env.spice
.include ../cells/clavik_half.spice
.include ../cells/clavik_core.spice
.include ../cells/clavik_sub.spice

.subckt clavik_top_supplies iin iref en trim0 trim1 trim2 outp outn
+ vdd_shift vdd_bias vdd_split vdd_env vdd_core vdd_sub vddd vss
xctrl en trim0 trim1 trim2 en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vddd vss clavik_ctrl
xshift en_q leg0 leg1 leg2 leg3 leg4 leg5 leg6 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7
+ en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 vddd vdd_shift vss clavik_shift
xbias en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7
+ i2p i2n i3p i3n icm ibc ibs ibsp ibe vdd_bias vss clavik_bias
xsplit iin ap an sa ibsp vdd_split vss clavik_split
xenv sa iref ap an ibe en_h vdd_env vss clavik_env
xcore ap an op on i2p i2n i3p i3n ibc vdd_core vss clavik_core
xsub op on outp outn icm ibs vdd_sub vss clavik_sub

* wire loads, as in clavik_top
xwire_iin iin vss cparasitic c=20f
xwire_ap ap vss cparasitic c=15f
xwire_an an vss cparasitic c=15f
xwire_op op vss cparasitic c=15f
xwire_on on vss cparasitic c=15f
xwire_outp outp vss cparasitic c=20f
xwire_outn outn vss cparasitic c=20f
xwire_sa sa vss cparasitic c=10f
.ends clavik_top_supplies
