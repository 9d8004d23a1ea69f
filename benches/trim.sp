clavik channel gain at 10 kHz, 2 uA peak, at the trim codes -4 and +3
.include fixture.sp
.param ipk=2u ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=0 ttone=0 trim_c=-4 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 300u 0 200n
wrdata trim_m4.dat i(vinput) i(vsense_p) i(vsense_n)

alterparam trim_c=3
reset
tran 10n 300u 0 200n
wrdata trim_p3.dat i(vinput) i(vsense_p) i(vsense_n)
.endc
