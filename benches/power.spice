* power: active power, enabled, no signal, both supplies, averaged over the last 5 us of a
* 20 us transient (specification, Definitions: Active power).
.param qsig=0 tsig=1u
.include fixture_active.spice
.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 10n 20u
let p = -(i(vdda)*v(vdda) + i(vddd)*v(vddd))
meas tran pavg avg p from=15u to=20u
let p_mw = pavg*1e3
echo "p_mw = $&p_mw"
.endc
.end
