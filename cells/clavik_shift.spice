.subckt clavik_shift en t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 b7 en_h th0 th1 th2 th3 th4 th5 th6 bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 vddd vdd vss

* vddd presence detector
xhvn1 absent_raw vddd vss vss sg13_hv_nmos w=0.3u l=8u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; trips at 0.77 to 0.91 v, above every latch set point
xhvp1 absent_raw vddd vdd vdd sg13_hv_pmos w=0.3u l=300u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak pull-up, tens of na with vddd valid
xc1 vdd absent_raw cap_cmim w=10u l=10u ; follows vdd ramp before vddd exists
xhvp4 ok absent_raw vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xhvn2 ok absent_raw vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xhvp5 absent ok vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xhvn3 absent ok vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; plain logic inverter
xw1 absent_raw vss cparasitic c=20f
xw2 ok vss cparasitic c=20f
xw3 absent vss cparasitic c=20f

* en to en_h
xlvp1 en_b en vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn1 en_b en vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn4 en_set en en_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn5 en_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn6 en_rst en_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn7 en_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp6 en_set en_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp7 en_rst en_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp8 en_h en_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn8 en_h en_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t0 to th0
xlvp2 t0_b t0 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn2 t0_b t0 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn9 t0_set t0 t0_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn10 t0_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn11 t0_rst t0_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn12 t0_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp9 t0_set t0_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp10 t0_rst t0_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp11 th0 t0_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn13 th0 t0_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t1 to th1
xlvp3 t1_b t1 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn3 t1_b t1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn14 t1_set t1 t1_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn15 t1_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn16 t1_rst t1_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn17 t1_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp12 t1_set t1_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp13 t1_rst t1_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp14 th1 t1_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn18 th1 t1_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t2 to th2
xlvp4 t2_b t2 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn4 t2_b t2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn19 t2_set t2 t2_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn20 t2_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn21 t2_rst t2_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn22 t2_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp15 t2_set t2_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp16 t2_rst t2_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp17 th2 t2_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn23 th2 t2_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t3 to th3
xlvp5 t3_b t3 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn5 t3_b t3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn24 t3_set t3 t3_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn25 t3_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn26 t3_rst t3_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn27 t3_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp18 t3_set t3_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp19 t3_rst t3_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp20 th3 t3_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn28 th3 t3_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t4 to th4
xlvp6 t4_b t4 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn6 t4_b t4 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn29 t4_set t4 t4_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn30 t4_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn31 t4_rst t4_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn32 t4_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp21 t4_set t4_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp22 t4_rst t4_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp23 th4 t4_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn33 th4 t4_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t5 to th5
xlvp7 t5_b t5 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn7 t5_b t5 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn34 t5_set t5 t5_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn35 t5_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn36 t5_rst t5_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn37 t5_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp24 t5_set t5_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp25 t5_rst t5_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp26 th5 t5_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn38 th5 t5_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* t6 to th6
xlvp8 t6_b t6 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn8 t6_b t6 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn39 t6_set t6 t6_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn40 t6_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn41 t6_rst t6_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn42 t6_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp27 t6_set t6_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp28 t6_rst t6_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp29 th6 t6_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn43 th6 t6_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b0 to bh0
xlvp9 b0_b b0 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn9 b0_b b0 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn44 b0_set b0 b0_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn45 b0_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn46 b0_rst b0_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn47 b0_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp30 b0_set b0_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp31 b0_rst b0_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp32 bh0 b0_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn48 bh0 b0_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b1 to bh1
xlvp10 b1_b b1 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn10 b1_b b1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn49 b1_set b1 b1_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn50 b1_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn51 b1_rst b1_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn52 b1_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp33 b1_set b1_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp34 b1_rst b1_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp35 bh1 b1_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn53 bh1 b1_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b2 to bh2
xlvp11 b2_b b2 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn11 b2_b b2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn54 b2_set b2 b2_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn55 b2_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn56 b2_rst b2_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn57 b2_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp36 b2_set b2_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp37 b2_rst b2_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp38 bh2 b2_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn58 bh2 b2_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b3 to bh3
xlvp12 b3_b b3 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn12 b3_b b3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn59 b3_set b3 b3_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn60 b3_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn61 b3_rst b3_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn62 b3_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp39 b3_set b3_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp40 b3_rst b3_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp41 bh3 b3_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn63 bh3 b3_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b4 to bh4
xlvp13 b4_b b4 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn13 b4_b b4 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn64 b4_set b4 b4_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn65 b4_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn66 b4_rst b4_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn67 b4_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp42 b4_set b4_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp43 b4_rst b4_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp44 bh4 b4_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn68 bh4 b4_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b5 to bh5
xlvp14 b5_b b5 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn14 b5_b b5 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn69 b5_set b5 b5_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn70 b5_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn71 b5_rst b5_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn72 b5_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp45 b5_set b5_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp46 b5_rst b5_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp47 bh5 b5_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn73 bh5 b5_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b6 to bh6
xlvp15 b6_b b6 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn15 b6_b b6 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn74 b6_set b6 b6_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn75 b6_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn76 b6_rst b6_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn77 b6_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp48 b6_set b6_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp49 b6_rst b6_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp50 bh6 b6_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn78 bh6 b6_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver

* b7 to bh7
xlvp16 b7_b b7 vddd vddd sg13_lv_pmos w=0.6u l=0.5u as=0.288p ad=0.288p ps=2.16u pd=2.16u ; low-leak logic inverter
xlvn16 b7_b b7 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; low-leak logic inverter
xhvn79 b7_set b7 b7_sx vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn80 b7_sx ok vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; blocks set while vddd is absent
xhvn81 b7_rst b7_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u ; overpowers keeper at 1.08 v input
xhvn82 b7_rst absent vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; forces output low without vddd
xhvp51 b7_set b7_rst vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp52 b7_rst b7_set vdd vdd sg13_hv_pmos w=0.3u l=15u as=0.144p ad=0.144p ps=1.56u pd=1.56u ; weak keeper, loses to set below 0.73 v input
xhvp53 bh7 b7_set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u ; output driver
xhvn83 bh7 b7_set vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u ; output driver
.ends clavik_shift
