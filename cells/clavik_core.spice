.subckt clavik_core ap an op on i2p i2n i3p i3n ibc vdd vss
* self-heating is off (selft=0) in every npn13G2 because it is negligible at these currents and stalls the model

* shared emitter rail
XQR1 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR2 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR3 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR4 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR5 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR6 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR7 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low
XQR8 rail rail vss vss npn13G2 Nx=1 selft=0 ; eight units keep the rail and y low

* follower bias
XMB ibc ibc vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; long for matching

* halves
XHALFP ap op i2p i3p rail ibc vdd vss clavik_half
XHALFN an on i2n i3n rail ibc vdd vss clavik_half
.ends clavik_core
