clavik differential output for 10 mV rms at 1 MHz on vdd, at the floor and then at 20 uA peak
.include fixture.sp
* one run holds both windows: the floor from 70 to 170 us, then 20 uA peak from 170 us, measured from 220 to
* 320 us; the tone starts 10 us before the first window, once the bias has started, and the channel answers it
* within a few microseconds
.param ipk=0 ipk2=20u fsig=10k tsig=0 tstep=170u iref_dc=1u ten=10u toff=1 ton2=2 en_dc=0 tone=14.142m ttone=60u trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start=0 tvdd=1u vddd_start=0 tvddd=2u ramp=1u
.save i(vsense_p) i(vsense_n) i(vinput)

.control
set wr_singlescale
set wr_vecnames
tran 10n 320u 0 50n
wrdata supply.dat i(vinput) i(vsense_p) i(vsense_n)
.endc
