power stage flipped by an ideal gate pulse
* ---------------------------------------------------------------------------
* compare.sp  Power stage with an ideal gate pulse
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source, inductor and load
* ---------------------------------------------------------------------------

.param vdd    = 3.3
.param voc    = 3.0
.param vrect  = 3.3
.param delay  = 0
.param flip   = 1
.param cp     = 30n
.param rp     = 600k
.param freq   = 200
.param lind   = 820u
.param rind   = 10
.param half   = {0.5/freq}

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}

* transducer
iin   vn    vp    sin(0 {ip} {freq})
cp    vp    vn    {cp}
rp    vp    vn    {rp}

* off-chip inductor
lind  vp    lx_l  {lind}
rind  lx_l  lx    {rind}

* supplies
vdd   vdd   0     {vdd}
vrect vrect 0     {vrect}

xbridge vp vn vrect 0 bridge
xswitch lx vn g vlow vrect 0 power_switch
xclamp  lx vrect 0 lx_clamp

* ---------------------------------------------------------------------------
* Ideal gate pulse
* ---------------------------------------------------------------------------

* Each flip is ended at the zero of the inductor current, from the ring time
* of each direction that flip_once.sp gives. VP is high before the flips at
* odd half periods, so VN rises in those. The gate is driven to VDD from
* ground, as the pull-up of the gate driver does, and sits on VLOW between
* pulses.
.param ring_rise = 15.6u
.param ring_fall = 15.6u
vrise  rise  0     pulse(0 {flip} {half+delay}   50n 1u {ring_rise} {2*half})
vfall  fall  0     pulse(0 {flip} {2*half+delay} 50n 1u {ring_fall} {2*half})
egate  g     vlow  vol='(vdd - v(vlow)) * (v(rise) + v(fall))'

* ---------------------------------------------------------------------------
* Four periods from rest, measured over the last two
* ---------------------------------------------------------------------------

* The stand-in folds the pw2nd sidewalls into their areas (kit trap P2 in
* the design review table). Without lx_clamp LX rings on the inductor after
* each pulse and the run stops at 3.3 V.
.options gmin=1e-10 reltol=1e-3 method=gear srcsteps=0

.tran 0.2u 20m 0 0.5u

.meas tran vrect_a  avg i(vrect) from=10m to=20m
.meas tran power_uw param='vrect_a*vrect*1e6'

.meas tran lx_max_v max v(lx) from=10m to=20m
.meas tran lx_min_v min v(lx) from=10m to=20m

.end
