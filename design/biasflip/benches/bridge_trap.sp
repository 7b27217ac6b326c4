full bridge, passive rectification into a held VRECT
* ---------------------------------------------------------------------------
* bridge_trap.sp  Full-bridge current and diode drop
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source and load
* ---------------------------------------------------------------------------

.param vdd      = 3.3
.param voc      = 3.0
.param cp       = 30n
.param rp       = 600k
.param freq     = 200
.param vrect_dc = 1.0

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

* ---------------------------------------------------------------------------
* Three periods, measured over the last two
* ---------------------------------------------------------------------------

.tran 2u 15m

.meas tran bridge_a  avg i(vrect)              from=5m to=15m
.meas tran bridge_ua param='bridge_a*1e6'
.meas tran vpn_max   max par('v(vp)-v(vn)')    from=5m to=15m
.meas tran vpn_min   min par('v(vp)-v(vn)')    from=5m to=15m

* drop of one diode at the peak of conduction, both half cycles averaged
.meas tran bridge_vd param='((vpn_max-vpn_min)/2-vrect_dc)/2'

.end
