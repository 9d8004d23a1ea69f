clavik differential output for 10 mV rms at 1 MHz on vdd, at the floor and at 20 uA peak
.include fixture.sp
.param ipk=0 ipk2=0 fsig=10k tsig=50u tstep=1 iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=14.142m trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 200u 0 50n
wrdata supply_floor.dat i(vinput) i(vsense_p) i(vsense_n)

alterparam ipk=20u
reset
tran 10n 200u 0 50n
wrdata supply_signal.dat i(vinput) i(vsense_p) i(vsense_n)
.endc
