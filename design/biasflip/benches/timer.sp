restart timer period from one pulse
* ---------------------------------------------------------------------------
* timer.sp  Kick period of the restart cell alone
* ---------------------------------------------------------------------------

.param vdd = 3.3

* supplies, bias_ref on a source of its own
vdd   vdd   0     {vdd}
vbias vdb   0     {vdd}
vp    p     0     pulse(0 {vdd} 0 10n 10n 15u 1)

xbias vdb 0 vbn vbp bias_ref
xrs   p kick vdd 0 vbn vbp restart

.ic v(xrs.ramp)=0
.options gmin=1e-10 reltol=1e-3 method=gear srcsteps=0 itl1=30000
.tran 2u 8m 0 20u

.control
run

* kick period from the pulse start
meas tran expiry find time when v(kick)=1.65 rise=1
meas tran threshold find v(xrs.vtr) at=1m
meas tran ramp_2ms find v(xrs.ramp) at=2m
meas tran ramp_3ms find v(xrs.ramp) at=3m
meas tran drawn avg i(vdd) from=1m to=2m

let timer_ms = expiry * 1e3
let threshold_v = threshold
let ramp_v_per_ms = ramp_3ms - ramp_2ms
let supply_na = -drawn * 1e9
echo "timer_ms = $&timer_ms"
echo "threshold_v = $&threshold_v"
echo "ramp_v_per_ms = $&ramp_v_per_ms"
echo "supply_na = $&supply_na"
.endc

.end
