clavik input-referred noise over 100 kHz at the envelope floor
.include fixture.sp
.param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=5u toff=1 ton2=2 en_dc={vddd} tone=0 ttone=0 trim_c=0 load_noisy=0 iac=1 step_phase=0
.param vdd_start={vdd} tvdd=1n vddd_start={vddd} tvddd=1n ramp=1u

* the 10 kohm loads stand for the ADC's input impedance; their own noise belongs to the ADC, so they are
* noiseless here

.control
op
noise v(load_p, load_n) isense dec 20 1 100k 1
setplot noise2
print all > noise_totals.txt
.endc
