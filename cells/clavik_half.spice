.subckt clavik_half a o y x rail ibc vdd vss
* one log-domain lowpass: q1 input diode, q2 and q3 on the capacitor node x, q4 output
* self-heating is off (selft=0) in every npn13G2 because it is negligible at these currents and stalls the model

* input diode
XQ11 a a rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q4
XQ12 a a rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q4
XQ13 a a rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q4
XQ14 a a rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q4

* capacitor charge transistor
XQ21 c2 a x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q3
XQ22 c2 a x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q3
XQ23 c2 a x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q3
XQ24 c2 a x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q3

* level shift
XQ31 c3 y2 x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q2
XQ32 c3 y2 x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q2
XQ33 c3 y2 x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q2
XQ34 c3 y2 x vss npn13G2 Nx=1 selft=0 ; unit of four, matches q2

* output transistor
XQ41 c4 y2 rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q1
XQ42 c4 y2 rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q1
XQ43 c4 y2 rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q1
XQ44 c4 y2 rail vss npn13G2 Nx=1 selft=0 ; unit of four, matches q1

* base-current follower
XMS y y c3 vss sg13_hv_nmos w=80u l=0.5u as=38.4p ad=38.4p ps=161u pd=161u ; same as follower so q3 sits at one vbe
XMF vdd y y2 vss sg13_hv_nmos w=80u l=0.5u as=38.4p ad=38.4p ps=161u pd=161u ; wide and short to keep y low
XMP y2 ibc vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; copy of ibc

* cascodes
XMC2 vdd y c2 vss sg13_hv_nmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; short, carries only i3
XMC4 o y c4 vss sg13_hv_nmos w=60u l=0.5u as=28.8p ad=28.8p ps=121u pd=121u ; wide enough for 50 ua, little drain cap

* time constant
XC1 x rail cap_cmim w=102.6u l=48.2u ; unit of two, 14.8 pf in all, centres the cutoff with a signal present between the corners
XC2 x rail cap_cmim w=102.6u l=48.2u ; unit of two, 14.8 pf in all, centres the cutoff with a signal present between the corners
XK y rail cap_cmim w=8u l=8u ; damps the i2 loop, returned to the rail that y follows
.ends clavik_half
