.subckt clavik_bias en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 i2p i2n i3p i3n icm ibc ibs ibsp ibe vc vdd vss

* enable inverter
xp1 enb en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn1 enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter

* balance steering drive
* Both steering gates of every bit swing between vss and the quiet rail vq, so that the supply
* reaches neither half through a switch gate, at any code.
xp2 bhb0 bh0 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn2 bhb0 bh0 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp2q bq0 bhb0 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn2q bq0 bhb0 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp3 bhb1 bh1 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn3 bhb1 bh1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp3q bq1 bhb1 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn3q bq1 bhb1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp4 bhb2 bh2 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn4 bhb2 bh2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp4q bq2 bhb2 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn4q bq2 bhb2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp5 bhb3 bh3 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn5 bhb3 bh3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp5q bq3 bhb3 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn5q bq3 bhb3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp6 bhb4 bh4 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn6 bhb4 bh4 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp6q bq4 bhb4 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn6q bq4 bhb4 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp7 bhb5 bh5 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn7 bhb5 bh5 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp7q bq5 bhb5 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn7q bq5 bhb5 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp8 bhb6 bh6 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn8 bhb6 bh6 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp8q bq6 bhb6 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn8q bq6 bhb6 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp9 bhb7 bh7 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn9 bhb7 bh7 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xp9q bq7 bhb7 vq vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate
xn9q bq7 bhb7 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; minimum size, drives one switch gate

* ptat core
* Every npn runs with selft=0 because self-heating is negligible at these currents and
* stalls the model at zero current.
xp10 n1 pg vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; core mirror, five units of 50 na
xp15 pg pg vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; core mirror, five units of 50 na
xn10 n1 n1 vb vss sg13_hv_nmos w=2u l=5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; level shift, matches cascode
xn11 pg n1 c2 vss sg13_hv_nmos w=2u l=5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; holds q2 vce near one vbe
xq1 vb vb vss vss npn13G2 Nx=1 selft=0 ; unit diode, ratio 1
xq2 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq3 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq4 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq5 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq6 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq7 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq8 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xq9 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; ratio 8 array unit
xr1 e2 vss vss rppd w=0.5u l=88.5u b=4 ; vt ln8 over r sets 0.25 ua
xw1 pg vss cparasitic c=10f
xw2 n1 vss cparasitic c=10f
xw3 vb vss cparasitic c=10f

* start-up
xn12 ns n1 vss vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; clears start-up once core runs
xp20 ns pg vdd vdd sg13_hv_pmos w=0.3u l=50u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak pull-up, a few na when running
xp21 ns en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; arms start-up during power-down
xc1 vdd ns cap_cmim w=5u l=5u ; lifts start-up node with vdd ramp
xn13 pg ns nsx vss sg13_hv_nmos w=0.5u l=10u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; long to limit the start-up kick
xn14 nsx en_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; no kick while powered down

* power-down clamps
xp22 pg en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; pmos gate clamp
xp23 pt en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; pmos gate clamp
xp24 dp en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; pmos gate clamp
xp25 dn en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; pmos gate clamp
* the subtractor's reference diode alone let icm rise over tens of microseconds, and the outputs kept most of their
* common-mode current (3.5 uA at slow 10 us after en fell)
xp26 icm en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; common-mode sources off
xn15 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn16 vb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn17 vbn enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn18 nt enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn19 nb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn20 nl enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn21 c5 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp

* quiet rail for the steering gates
xp29 vq pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy, 50 na
xn23 vq vq q1 vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; three diodes set about 2 v
xn24 q1 q1 q2 vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; three diodes set about 2 v
xn25 q2 q2 vss vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; three diodes set about 2 v
xc3 vq vss cap_cmim w=20u l=20u ; holds vq against the tone and the steering edges

* nmos reference
xp27 vbn pg vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; core copy, five units
xn22 vbn vbn vss vss sg13_hv_nmos w=16u l=10u ng=16 as=7.68p ad=7.68p ps=47.36u pd=47.36u ; diode, sixteen units of 15.6 na
xw4 vbn vss cparasitic c=10f

* trim legs
xn38 tf vbn vss vss sg13_hv_nmos w=13u l=10u ng=13 as=6.24p ad=6.24p ps=38.48u pd=38.48u ; fixed legs, thirteen units of i3nom/16
xn39 pt en_h tf vss sg13_hv_nmos w=6.5u l=1u ng=13 as=3.12p ad=3.12p ps=25.48u pd=25.48u ; on-switch, matches the trim leg switches
xn64 ts0 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn65 pt th0 ts0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn66 ts1 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn67 pt th1 ts1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn68 ts2 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn69 pt th2 ts2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn70 ts3 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn71 pt th3 ts3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn72 ts4 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn73 pt th4 ts4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn74 ts5 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn75 pt th5 ts5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xn76 ts6 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed leg, i3nom/16
xn77 pt th6 ts6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; trim leg switch
xp32 pt pt vdd vdd sg13_hv_pmos w=20.1u l=10u ng=20 as=9.648p ad=9.648p ps=59.4u pd=59.4u ; trimmed sum diode, 0.5 % wider than its copies to centre the untrimmed cutoff between the corners
xw5 pt vss cparasitic c=10f

* trimmed current into nmos lines
xp52 nt pt vdd vdd sg13_hv_pmos w=20u l=10u ng=20 as=9.6p ad=9.6p ps=59.2u pd=59.2u ; it copy, twenty units
xn78 nt nt vss vss sg13_hv_nmos w=20u l=10u ng=20 as=9.6p ad=9.6p ps=59.2u pd=59.2u ; it diode, twenty units of it/20
xp72 nb pt vdd vdd sg13_hv_pmos w=18u l=10u ng=18 as=8.64p ad=8.64p ps=53.28u pd=53.28u ; 0.9 it copy, eighteen units
xn98 nb nb vss vss sg13_hv_nmos w=16u l=10u ng=16 as=7.68p ad=7.68p ps=47.36u pd=47.36u ; balance diode, sixteen units of 0.9 it/16
xp91 nl pt vdd vdd sg13_hv_pmos w=1.125u l=10u as=0.54p ad=0.54p ps=3.21u pd=3.21u ; fine line, 0.9 it/16, built like the nb copy
xn115 nl nl vss vss sg13_hv_nmos w=16u l=10u ng=16 as=7.68p ad=7.68p ps=47.36u pd=47.36u ; fine diode, sixteen units of 0.9 it/256
xw6 nt vss cparasitic c=10f
xw7 nb vss cparasitic c=10f
xw8 nl vss cparasitic c=10f

* i3 outputs
xn131 i3p nt vss vss sg13_hv_nmos w=31u l=10u ng=31 as=14.88p ad=14.88p ps=91.76u pd=91.76u ; i3 copy, 31 units of it/20
xn151 i3n nt vss vss sg13_hv_nmos w=31u l=10u ng=31 as=14.88p ad=14.88p ps=91.76u pd=91.76u ; i3 copy, 31 units of it/20

* balance dac 1
xn193 d1b0 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn194 i3p bq0 d1b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn195 i3n bhb0 d1b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn196 d1b1 nl vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.96p ad=0.96p ps=5.92u pd=5.92u ; binary weight, 2 units
xn198 i3p bq1 d1b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn199 i3n bhb1 d1b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn200 d1b2 nl vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.92p ad=1.92p ps=11.84u pd=11.84u ; binary weight, 4 units
xn204 i3p bq2 d1b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn205 i3n bhb2 d1b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn206 d1b3 nl vss vss sg13_hv_nmos w=8u l=10u ng=8 as=3.84p ad=3.84p ps=23.68u pd=23.68u ; binary weight, 8 units
xn214 i3p bq3 d1b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn215 i3n bhb3 d1b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn216 d1b4 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn217 i3p bq4 d1b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn218 i3n bhb4 d1b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn219 d1b5 nb vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.96p ad=0.96p ps=5.92u pd=5.92u ; binary weight, 2 units
xn221 i3p bq5 d1b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn222 i3n bhb5 d1b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn223 d1b6 nb vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.92p ad=1.92p ps=11.84u pd=11.84u ; binary weight, 4 units
xn227 i3p bq6 d1b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn228 i3n bhb6 d1b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn229 d1b7 nb vss vss sg13_hv_nmos w=8u l=10u ng=8 as=3.84p ad=3.84p ps=23.68u pd=23.68u ; binary weight, 8 units
xn237 i3p bq7 d1b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn238 i3n bhb7 d1b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n

* balance dac 2
xn239 dpc nt vss vss sg13_hv_nmos w=11u l=10u ng=11 as=5.28p ad=5.28p ps=32.56u pd=32.56u ; fixed 0.55 it, eleven units
xn250 dnc nt vss vss sg13_hv_nmos w=11u l=10u ng=11 as=5.28p ad=5.28p ps=32.56u pd=32.56u ; fixed 0.55 it, eleven units
xn261 d2b0 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn262 dpc bq0 d2b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn263 dnc bhb0 d2b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn264 d2b1 nl vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.96p ad=0.96p ps=5.92u pd=5.92u ; binary weight, 2 units
xn266 dpc bq1 d2b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn267 dnc bhb1 d2b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn268 d2b2 nl vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.92p ad=1.92p ps=11.84u pd=11.84u ; binary weight, 4 units
xn272 dpc bq2 d2b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn273 dnc bhb2 d2b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn274 d2b3 nl vss vss sg13_hv_nmos w=8u l=10u ng=8 as=3.84p ad=3.84p ps=23.68u pd=23.68u ; binary weight, 8 units
xn282 dpc bq3 d2b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn283 dnc bhb3 d2b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn284 d2b4 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn285 dpc bq4 d2b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn286 dnc bhb4 d2b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn287 d2b5 nb vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.96p ad=0.96p ps=5.92u pd=5.92u ; binary weight, 2 units
xn289 dpc bq5 d2b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn290 dnc bhb5 d2b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn291 d2b6 nb vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.92p ad=1.92p ps=11.84u pd=11.84u ; binary weight, 4 units
xn295 dpc bq6 d2b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn296 dnc bhb6 d2b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn297 d2b7 nb vss vss sg13_hv_nmos w=8u l=10u ng=8 as=3.84p ad=3.84p ps=23.68u pd=23.68u ; binary weight, 8 units
xn305 dpc bq7 d2b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn306 dnc bhb7 d2b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n

* i2 outputs
xn307 dp n1 dpc vss sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; cascode, dac drains near pin level
xn308 dn n1 dnc vss sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; cascode, dac drains near pin level
xp92 dp dp vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; i2 diode, five units
xp97 i2p dp vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; i2 output, five units
xp102 dn dn vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; i2 diode, five units
xp107 i2n dn vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2.4p ad=2.4p ps=14.8u pd=14.8u ; i2 output, five units
xw9 dp vss cparasitic c=10f
xw10 dn vss cparasitic c=10f

* bias outputs
xp112 ibc pg vdd vdd sg13_hv_pmos w=2.06u l=10u ng=2 as=0.9888p ad=0.9888p ps=6.04u pd=6.04u ; core copy, two units 3% wide to land 0.1 ua
xp114 ibs pg vdd vdd sg13_hv_pmos w=2.06u l=10u ng=2 as=0.9888p ad=0.9888p ps=6.04u pd=6.04u ; core copy, two units 3% wide to land 0.1 ua
xp116 ibsp pg vdd vdd sg13_hv_pmos w=2.06u l=10u ng=2 as=0.9888p ad=0.9888p ps=6.04u pd=6.04u ; core copy, two units 3% wide to land 0.1 ua
xp118 ibe pg vdd vdd sg13_hv_pmos w=2.06u l=10u ng=2 as=0.9888p ad=0.9888p ps=6.04u pd=6.04u ; core copy, two units 3% wide to land 0.1 ua

* drain supply of the core
* The core's follower and cascode drains on vdd moved its output with the supply, so a 1 MHz tone on vdd put
* 113 nA into the sidebands of a 20 uA peak signal (make supply-shares, tt). They hang from a follower whose gate
* is vdd through a 16 kHz low-pass instead; the pmos diode charges the gate within the supply ramp.
xr3 vdd vgf vss rppd w=0.5u l=192.3u b=19 ; 2 mohm, with xc4 a pole at 16 khz
xc4 vgf vss cap_cmim w=57.7u l=57.7u ; 5 pf
xp33 vgf vgf vdd vdd sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; off once vgf is within a threshold of vdd
xn312 vdd vgf vc vss sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u ; follower, carries the core's follower and cascode currents
xw13 vc vss cparasitic c=20f

* vc bleed
* the q2 currents of both halves flow through vc, so the follower's 1/gm turned unequal capacitor currents into
* a ripple on vc that reached x through mf and mc2. about 1 ua more in the follower keeps vc quiet at the cutoff.
xn313 vc vbn vss vss sg13_hv_nmos w=13u l=1u as=6.24p ad=6.24p ps=27.96u pd=27.96u ; short for current on a small gate, about 1 ua at tt

* common-mode reference
xp120 c5 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; feeds q5 at 50 na
xn309 c5 n1 q5c vss sg13_hv_nmos w=2u l=5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; keeps q5 vce near one vbe
xq10 q5c vb5 vss vss npn13G2 Nx=1 selft=0 ; vbe source
xn310 icm c5 vb5 vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; follower drives vbe onto r
xr2 vb5 vss vss rppd w=0.5u l=181u b=11 ; vbe over r, ctat share
xc2 c5 vss cap_cmim w=8u l=8u ; dominant pole of the vbe loop
xn311 icm vbn vss vss sg13_hv_nmos w=36.99u l=10u ng=9 as=17.757p ad=17.757p ps=82.62u pd=82.62u ; ptat share of icm, nine units
xw11 c5 vss cparasitic c=10f
xw12 vb5 vss cparasitic c=10f
.ends clavik_bias
