clavik core cutoff, its currents from the bias block, untrimmed, inputs at the envelope floor
.include ../cells/clavik_bias.spice
.param ifloor=200n level_drop=0.6

vsupply vdd 0 dc {vdd}

* bias pins as the shifters leave them: enabled, trim 000 (legs 0 to 2 on), balance code 128
xbias vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 vdd
+ i2p i2n i3p i3n icm ibc ibs ibsp ibe vc vdd 0 clavik_bias

* the other bias outputs into diodes like the blocks that take them
xload_ibs ibs ibs 0 0 sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xload_ibsp ibsp ibsp 0 0 sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=5.92u pd=5.92u
xload_ibe ibe ibe 0 0 sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload_icm icm icm vdd vdd sg13_hv_pmos w=8u l=16u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* each half at the envelope floor, the signal in antiphase
iinput_p 0 ap dc {ifloor} ac 1
iinput_n 0 an dc {ifloor} ac 1 180

* outputs into a low-impedance node at the level of the subtractor's input diodes
vlevel level 0 dc {vdd-level_drop}
vsense_p level op dc 0
vsense_n level on dc 0

xdut ap an op on i2p i2n i3p i3n ibc vc 0 clavik_core

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata core.dat re_out im_out
.endc
.end
