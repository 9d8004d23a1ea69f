.subckt clavik_bias en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 i2p i2n i3p i3n icm ibc ibs ibsp ibe vdd vss

* enable and balance inverters
xp1 enb en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn1 enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp2 bhb0 bh0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn2 bhb0 bh0 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp3 bhb1 bh1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn3 bhb1 bh1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp4 bhb2 bh2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn4 bhb2 bh2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp5 bhb3 bh3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn5 bhb3 bh3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp6 bhb4 bh4 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn6 bhb4 bh4 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp7 bhb5 bh5 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn7 bhb5 bh5 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp8 bhb6 bh6 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn8 bhb6 bh6 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xp9 bhb7 bh7 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xn9 bhb7 bh7 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter

* ptat core
* Every npn runs with selft=0 because self-heating is negligible at these currents and
* stalls the model at zero current.
xp10 n1 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp11 n1 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp12 n1 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp13 n1 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp14 n1 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp15 pg pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp16 pg pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp17 pg pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp18 pg pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
xp19 pg pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core mirror unit, 50 na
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
xp26 pl en_h vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; pmos gate clamp
xn15 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn16 vb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn17 vbn enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn18 nt enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn19 nb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn20 nl enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp
xn21 c5 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; nmos gate clamp

* nmos reference
xp27 vbn pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy unit
xp28 vbn pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy unit
xp29 vbn pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy unit
xp30 vbn pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy unit
xp31 vbn pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; core copy unit
xn22 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn23 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn24 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn25 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn26 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn27 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn28 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn29 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn30 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn31 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn32 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn33 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn34 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn35 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn36 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xn37 vbn vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; diode unit, 15.6 na each
xw4 vbn vss cparasitic c=10f

* trim legs
xn38 tf0 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn39 pt en_h tf0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn40 tf1 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn41 pt en_h tf1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn42 tf2 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn43 pt en_h tf2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn44 tf3 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn45 pt en_h tf3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn46 tf4 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn47 pt en_h tf4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn48 tf5 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn49 pt en_h tf5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn50 tf6 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn51 pt en_h tf6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn52 tf7 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn53 pt en_h tf7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn54 tf8 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn55 pt en_h tf8 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn56 tf9 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn57 pt en_h tf9 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn58 tf10 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn59 pt en_h tf10 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn60 tf11 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn61 pt en_h tf11 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
xn62 tf12 vbn vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed leg, i3nom/16
xn63 pt en_h tf12 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; on-switch for leg matching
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
xp32 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp33 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp34 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp35 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp36 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp37 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp38 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp39 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp40 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp41 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp42 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp43 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp44 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp45 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp46 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp47 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp48 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp49 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp50 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xp51 pt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; trimmed sum diode unit, it/20
xw5 pt vss cparasitic c=10f

* trimmed current into nmos lines
xp52 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp53 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp54 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp55 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp56 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp57 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp58 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp59 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp60 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp61 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp62 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp63 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp64 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp65 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp66 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp67 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp68 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp69 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp70 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xp71 nt pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it copy unit
xn78 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn79 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn80 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn81 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn82 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn83 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn84 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn85 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn86 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn87 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn88 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn89 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn90 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn91 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn92 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn93 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn94 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn95 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn96 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xn97 nt nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; it diode unit, it/20
xp72 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp73 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp74 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp75 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp76 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp77 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp78 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp79 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp80 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp81 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp82 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp83 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp84 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp85 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp86 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp87 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp88 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xp89 nb pt vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.9 it copy unit
xn98 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn99 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn100 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn101 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn102 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn103 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn104 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn105 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn106 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn107 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn108 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn109 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn110 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn111 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn112 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn113 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; balance diode unit, 0.9 it/16
xn114 pl nb vss vss sg13_hv_nmos w=0.97u l=10u as=0.4656p ad=0.4656p ps=2.9u pd=2.9u ; feeds fine line, 3% narrow for dibl at high vds
xp90 pl pl vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine line diode
xp91 nl pl vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine line copy
xn115 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn116 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn117 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn118 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn119 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn120 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn121 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn122 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn123 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn124 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn125 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn126 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn127 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn128 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn129 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xn130 nl nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fine diode unit, 0.9 it/256
xw6 nt vss cparasitic c=10f
xw7 nb vss cparasitic c=10f
xw8 nl vss cparasitic c=10f

* i3 outputs
xn131 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn132 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn133 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn134 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn135 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn136 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn137 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn138 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn139 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn140 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn141 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn142 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn143 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn144 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn145 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn146 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn147 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn148 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn149 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn150 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn151 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn152 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn153 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn154 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn155 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn156 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn157 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn158 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn159 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn160 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn161 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn162 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn163 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn164 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn165 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn166 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn167 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn168 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn169 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit
xn170 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i3 copy unit

* balance dac 1
xn171 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn172 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn173 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn174 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn175 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn176 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn177 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn178 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn179 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn180 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn181 i3p nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn182 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn183 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn184 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn185 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn186 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn187 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn188 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn189 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn190 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn191 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn192 i3n nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn193 d1b0 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn194 i3p bh0 d1b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn195 i3n bhb0 d1b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn196 d1b1 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn197 d1b1 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn198 i3p bh1 d1b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn199 i3n bhb1 d1b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn200 d1b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn201 d1b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn202 d1b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn203 d1b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn204 i3p bh2 d1b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn205 i3n bhb2 d1b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn206 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn207 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn208 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn209 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn210 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn211 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn212 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn213 d1b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn214 i3p bh3 d1b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn215 i3n bhb3 d1b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn216 d1b4 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn217 i3p bh4 d1b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn218 i3n bhb4 d1b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn219 d1b5 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn220 d1b5 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn221 i3p bh5 d1b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn222 i3n bhb5 d1b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn223 d1b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn224 d1b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn225 d1b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn226 d1b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn227 i3p bh6 d1b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn228 i3n bhb6 d1b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn229 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn230 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn231 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn232 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn233 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn234 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn235 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn236 d1b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn237 i3p bh7 d1b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn238 i3n bhb7 d1b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n

* balance dac 2
xn239 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn240 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn241 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn242 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn243 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn244 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn245 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn246 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn247 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn248 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn249 dpc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn250 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn251 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn252 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn253 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn254 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn255 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn256 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn257 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn258 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn259 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn260 dnc nt vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; fixed 0.55 it unit
xn261 d2b0 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn262 dpc bh0 d2b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn263 dnc bhb0 d2b0 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn264 d2b1 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn265 d2b1 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn266 dpc bh1 d2b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn267 dnc bhb1 d2b1 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn268 d2b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn269 d2b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn270 d2b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn271 d2b2 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn272 dpc bh2 d2b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn273 dnc bhb2 d2b2 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn274 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn275 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn276 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn277 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn278 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn279 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn280 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn281 d2b3 nl vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn282 dpc bh3 d2b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn283 dnc bhb3 d2b3 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn284 d2b4 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn285 dpc bh4 d2b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn286 dnc bhb4 d2b4 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn287 d2b5 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn288 d2b5 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn289 dpc bh5 d2b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn290 dnc bhb5 d2b5 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn291 d2b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn292 d2b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn293 d2b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn294 d2b6 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn295 dpc bh6 d2b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn296 dnc bhb6 d2b6 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n
xn297 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn298 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn299 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn300 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn301 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn302 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn303 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn304 d2b7 nb vss vss sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; binary weight unit
xn305 dpc bh7 d2b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to p
xn306 dnc bhb7 d2b7 vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; steers to n

* i2 outputs
xn307 dp n1 dpc vss sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; cascode, dac drains near pin level
xn308 dn n1 dnc vss sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; cascode, dac drains near pin level
xp92 dp dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp93 dp dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp94 dp dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp95 dp dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp96 dp dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp97 i2p dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp98 i2p dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp99 i2p dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp100 i2p dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp101 i2p dp vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp102 dn dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp103 dn dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp104 dn dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp105 dn dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp106 dn dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 diode unit
xp107 i2n dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp108 i2n dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp109 i2n dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp110 i2n dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xp111 i2n dn vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; i2 output unit
xw9 dp vss cparasitic c=10f
xw10 dn vss cparasitic c=10f

* bias outputs
xp112 ibc pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp113 ibc pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp114 ibs pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp115 ibs pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp116 ibsp pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp117 ibsp pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp118 ibe pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair
xp119 ibe pg vdd vdd sg13_hv_pmos w=1.03u l=10u as=0.4944p ad=0.4944p ps=3.02u pd=3.02u ; core copy, 3% wide to land 0.1 ua per pair

* common-mode reference
xp120 c5 pg vdd vdd sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; feeds q5 at 50 na
xn309 c5 n1 q5c vss sg13_hv_nmos w=2u l=5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; keeps q5 vce near one vbe
xq10 q5c vb5 vss vss npn13G2 Nx=1 selft=0 ; vbe source
xn310 icm c5 vb5 vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u ; follower drives vbe onto r
xr2 vb5 vss vss rppd w=0.5u l=181u b=11 ; vbe over r, ctat share
xc2 c5 vss cap_cmim w=8u l=8u ; dominant pole of the vbe loop
xn311 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn312 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn313 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn314 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn315 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn316 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn317 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn318 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xn319 icm vbn vss vss sg13_hv_nmos w=4.11u l=10u as=1.973p ad=1.973p ps=9.18u pd=9.18u ; ptat share of icm
xw11 c5 vss cparasitic c=10f
xw12 vb5 vss cparasitic c=10f
.ends clavik_bias
