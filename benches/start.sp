clavik start-up over supply ramps of 1 us, 100 us and 1 ms in both orders, vddd absent for 1 ms, and en edges
.include fixture.sp
.include npn_probes.inc
.param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=50u toff=1 ton2=2 en_dc=0 tone=0 trim_c=0 load_noisy=1
.param vdd_start=0 tvdd=10u vddd_start=0 tvddd=30u ramp=1u
.save i(vsupply) v(xdut.en_h)
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* vdd before vddd, 1 us ramps
tran 100n 300u 0 1u
wrdata start_vdd_first_1us.dat all

* vddd before vdd, 1 us ramps
alterparam tvdd=30u
alterparam tvddd=10u
reset
tran 100n 300u 0 1u
wrdata start_vddd_first_1us.dat all

* 100 us ramps, both orders, en with vddd
alterparam ramp=100u
alterparam tvdd=10u
alterparam tvddd=150u
alterparam ten=160u
reset
tran 100n 600u 0 1u
wrdata start_vdd_first_100us.dat all
alterparam tvdd=150u
alterparam tvddd=10u
reset
tran 100n 600u 0 1u
wrdata start_vddd_first_100us.dat all

* 1 ms ramps, both orders
alterparam ramp=1m
alterparam tvdd=10u
alterparam tvddd=1.1m
alterparam ten=1.2m
reset
tran 200n 2.6m 0 2u
wrdata start_vdd_first_1ms.dat all
alterparam tvdd=1.1m
alterparam tvddd=10u
reset
tran 200n 2.6m 0 2u
wrdata start_vddd_first_1ms.dat all

* vddd absent for 1 ms after vdd, en tied high on the logic side
alterparam ramp=1u
alterparam tvdd=10u
alterparam tvddd=1.01m
alterparam ten=1n
reset
tran 100n 1.3m 0 1u
wrdata start_vddd_absent.dat all

* en low for 100 us and high again, supplies up
alterparam tvddd=10u
alterparam ten=50u
alterparam toff=300u
alterparam ton2=400u
reset
tran 100n 700u 0 1u
wrdata start_en_edges.dat all
.endc
