clavik envelope step from 200 nA to 20 uA peak at the crest, against a run with the bias held at 25 uA
.include fixture.sp
.include half_probes.inc
.param ipk=0.2u ipk2=19.8u fsig=10k tsig=50u tstep=175u iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=0 ttone=0 trim_c=0 load_noisy=1 iac=1 step_phase=90
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 235u 0 200n
wrdata step_crest.dat all

* held run: the floor equals the full-scale bias
alterparam iref_dc=125u
reset
tran 10n 235u 0 200n
wrdata step_crest_held.dat all
.endc
