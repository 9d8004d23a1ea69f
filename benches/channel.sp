clavik channel gain at 10 kHz, 2 uA peak
.include fixture.sp
.include half_probes.inc
.param ipk=2u ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=0 ttone=0 trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 300u 0 200n
wrdata channel.dat all

* envelope held at full scale: the floor is raised to 25 uA
alterparam iref_dc=125u
reset
tran 10n 300u 0 200n
wrdata channel_held.dat all

* envelope at its floor: 0.12 uA peak stays below 200 nA / 1.25
alterparam iref_dc=1u
alterparam ipk=0.12u
reset
tran 10n 300u 0 200n
wrdata channel_floor.dat all
.endc
