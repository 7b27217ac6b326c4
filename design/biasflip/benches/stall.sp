passive bridge after a beam stall, VRECT stored above the passive reach
* ---------------------------------------------------------------------------
* stall.sp  Bridge charge with Cp at its open-circuit steady state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source and load
* ---------------------------------------------------------------------------

.param vdd      = 3.3
.param voc      = 3.0
.param cp       = 30n
.param rp       = 600k
.param freq     = 200
.param vrect_dc = 3.3

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}

* transducer
iin   vn    vp    sin(0 {ip} {freq})
cp    vp    vn    {cp}
rp    vp    vn    {rp}

* supplies
vdd   vdd   0     {vdd}
vrect vrect 0     {vrect_dc}

xdut  vp vn vrect 0 bridge

* open-circuit steady state at t = 0
* The source current leads the voltage across Cp by atan(2 pi f Rp Cp), 87.5
* degrees, so the preset is -Voc * sin(87.5 deg) with VP on ground.
.param vpreset = {voc*sin(atan(6.283185307179586*freq*rp*cp))}
.ic v(vp)=0 v(vn)={vpreset}

* ---------------------------------------------------------------------------
* Six periods
* ---------------------------------------------------------------------------

.tran 2u 30m

.meas tran charge_c  integ i(vrect)  from=0 to=30m
.meas tran charge_pc param='charge_c*1e12'
.meas tran vp_min    min v(vp)
.meas tran vn_min    min v(vn)
.meas tran vpn_max   max par('v(vp)-v(vn)')

.end
