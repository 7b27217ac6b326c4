one flip of the power stage from the end of conduction
* ---------------------------------------------------------------------------
* flip_once.sp  One flip with an ideal gate pulse
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source, inductor and load
* ---------------------------------------------------------------------------

.param vdd       = 3.3
.param voc       = 3.0
.param vrect     = 3.3
.param drop      = 0.6
.param direction = 1
.param cp        = 30n
.param rp        = 600k
.param freq      = 200
.param lind      = 820u
.param rind      = 10
.param start     = 20u

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}

* The source current crosses zero at the start of the pulse. With direction 1
* it has charged VP above VN, so VN rises in the flip; with -1 VN falls.
iin   vn    vp    sin(0 {direction*ip} {freq} 0 0 {(0.5 - freq*start)*360})
cp    vp    vn    {cp} ic={direction*(vrect + 2*drop)}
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

* The gate is driven to VDD from ground, as the pull-up of the gate driver
* does, and sits on VLOW before the pulse. The pulse outlasts the ring, so
* the flip is read at the first extreme of VP - VN, where the inductor
* current is zero.
vpulse pulse 0    pulse(0 1 {start} 50n 1u 25u 1)
egate  g     vlow vol='(vdd - v(vlow)) * v(pulse)'

* ---------------------------------------------------------------------------
* One flip
* ---------------------------------------------------------------------------

.options gmin=1e-10 reltol=1e-3 method=gear srcsteps=0

.tran 0.05u 50u 0 0.05u uic

.meas tran before     find par('v(vp)-v(vn)') at={start}
.meas tran lowest     min  par('v(vp)-v(vn)') from={start} to=50u
.meas tran highest    max  par('v(vp)-v(vn)') from={start} to=50u
.meas tran ring_end   when i(lind)=0 td={start+2u} cross=1
.meas tran ring_us    param='(ring_end-start)*1e6'
.meas tran vn_peak_v  max v(vn) from={start} to=50u
.meas tran vn_least_v min v(vn) from={start} to=50u

.end
