clavik start-up over supply ramps of 1 us, 100 us and 1 ms in both orders, vddd absent for 1 ms, and en edges
.include fixture.sp
.include npn_probes.inc
.param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=50u toff=1 ton2=2 en_dc=0 tone=0 trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=10u vddd_start=0 tvddd=30u ramp=1u
.save i(vsupply) v(xdut.en_h)

.control
set wr_singlescale
set wr_vecnames

* vdd before vddd, 1 us ramps
tran 10n 120u 0 100n
wrdata start_vdd_first_1us.dat all

* vddd before vdd, 1 us ramps
alterparam tvdd=30u
alterparam tvddd=10u
reset
tran 10n 120u 0 100n
wrdata start_vddd_first_1us.dat all

* 100 us ramps, both orders, en rising with vddd
alterparam ramp=100u
alterparam tvdd=10u
alterparam tvddd=150u
alterparam ten=1n
reset
tran 10n 320u 0 100n
wrdata start_vdd_first_100us.dat all
alterparam tvdd=150u
alterparam tvddd=10u
reset
tran 10n 320u 0 100n
wrdata start_vddd_first_100us.dat all

* 1 ms ramps overlapping, both orders, en rising with vddd
alterparam ramp=1m
alterparam tvdd=10u
alterparam tvddd=100u
reset
tran 10n 1.15m 0 100n
wrdata start_vdd_first_1ms.dat all
alterparam tvdd=100u
alterparam tvddd=10u
reset
tran 10n 1.15m 0 100n
wrdata start_vddd_first_1ms.dat all

* vddd absent for 1 ms after vdd, en tied high on the logic side
alterparam ramp=1u
alterparam tvdd=10u
alterparam tvddd=1.01m
reset
tran 10n 1.2m 0 100n
wrdata start_vddd_absent.dat all

* en low for 50 us and high again, supplies up
alterparam tvddd=10u
alterparam ten=50u
alterparam toff=150u
alterparam ton2=200u
reset
tran 10n 300u 0 100n
wrdata start_en_edges.dat all
.endc
