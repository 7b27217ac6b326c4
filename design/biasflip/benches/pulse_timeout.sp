flip pulse timeout and blanking bench
* ---------------------------------------------------------------------------
* pulse_timeout.sp  Timed-out flip pulse and the blanking after it
* ---------------------------------------------------------------------------

.param vdd   = 3.3
.param start = 20u
.param stop  = 1m

* supplies and bias
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
xbias vdd   0     vbn vbp bias_ref

* idle comparators, Z high and a kick at start
vcn   cn    0     0
vcp   cp    0     0
vz    z     0     {vdd}
vkick kick  0     pulse(0 {vdd} {start} 10n 10n 2u 1)

xpulse cn cp en blank z p pb pd vdd 0 vbn vbp kick flip_pulse
xblank pd blank vdd 0 vbn vbp blanking

* The latches start reset and both timers run down, as between flips. From
* the operating point alone a latch may sit set. Z is held high, so it
* never changes after the least width, and only the timer ends the pulse.
.ic v(xpulse.anb)={vdd} v(xpulse.apb)={vdd} v(xpulse.pbl)={vdd}
.ic v(xpulse.tim_r)=0 v(xblank.tim_r)={vdd}

* ---------------------------------------------------------------------------
* One kicked pulse to the end of its blanking
* ---------------------------------------------------------------------------

.options gmin=1e-10 reltol=1e-3 method=gear srcsteps=0 itl1=30000
.tran 0.1u {stop} 0 0.5u

.meas tran rise_p    when v(p)={vdd/2}     rise=1 td={start}
.meas tran fall_p    when v(p)={vdd/2}     fall=1 td={start}
.meas tran fall_pd   when v(pd)={vdd/2}    fall=1 td={start}
.meas tran fall_b    when v(blank)={vdd/2} fall=1 td={start}
.meas tran pulse_timeout_us param='(fall_p - rise_p) * 1e6'
.meas tran blanking_us      param='(fall_b - fall_pd) * 1e6'

.end
