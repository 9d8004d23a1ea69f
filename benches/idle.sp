clavik idle supply current, en high, no input, envelope at its floor, and 20 us after en falls
.include fixture.sp
.param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=10u toff=300u ton2=2 en_dc=0 tone=0 ttone=0 trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsupply) i(vlogic)

.control
set wr_singlescale
set wr_vecnames
tran 10n 330u 0 200n
wrdata idle.dat i(vsupply) i(vlogic)
.endc
