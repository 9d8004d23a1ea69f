clavik distortion at 10 kHz, 20 uA peak, and the largest npn13G2 collector-emitter voltage
.include fixture.sp
.include half_probes.inc
.include npn_probes.inc
.param ipk=20u ipk2=0 fsig=10k tsig=50u tstep=1 iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=0 ttone=0 trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 650u 0 200n
wrdata thd.dat all
.endc
