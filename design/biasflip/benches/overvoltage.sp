store charged by ideal flips with nothing to limit VRECT
* ---------------------------------------------------------------------------
* overvoltage.sp  VRECT on 1 uF, flipped at every zero crossing
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source, inductor and store
* ---------------------------------------------------------------------------

.param vdd    = 3.3
.param voc    = 3.0
.param cp     = 30n
.param rp     = 600k
.param freq   = 200
.param lind   = 820u
.param rind   = 10
.param store  = 1u
.param vstart = 3.2
.param half   = {0.5/freq}

* Numparam has no pi in the kit's compatibility mode, so pi is written out.
.param ip    = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}
.param width = {3.141592653589793*sqrt(lind*cp)}

* transducer
iin   vn    vp    sin(0 {ip} {freq})
cp    vp    vn    {cp}
rp    vp    vn    {rp}

* off-chip inductor
lind  vp    lx_l  {lind}
rind  lx_l  lx    {rind}

* supply and store, no load
vdd   vdd   0     {vdd}
cstore vrect 0    {store}
.ic v(vrect)={vstart}

* gate
* Each zero crossing of the source current gets one pulse of half the L-Cp
* period. The gate rides 3.3 V above VLOW, which flips harder than the
* planned driver at high VRECT, so the rise is an upper bound.
vgate  g     vlow  pulse(0 {vdd} {half} 100n 100n {width} {half})

* lx_clamp is left out. With it the run stops with "Timestep too small" at a
* clamp or bridge diode within a few flips under every option set tried. The
* clamp carries current only when a pulse ends with current in the inductor.
xbridge vp vn vrect 0 bridge
xswitch lx vn g vlow vrect 0 power_switch

* ---------------------------------------------------------------------------
* Two periods
* ---------------------------------------------------------------------------

* With the default gmin of 1e-12 S the floating common-source node of the
* switch stops the run with "Timestep too small" before the first flip.
* 1e-10 S leaks under 0.1 uA across all junctions, against tens of uA here.
.options gmin=1e-10 reltol=1e-3 srcsteps=0

.tran 0.5u 10m 0 0.5u

.meas tran vrect_max_v   max v(vrect)
.meas tran vrect_5ms_v   find v(vrect) at=5m
.meas tran vrect_10ms_v  find v(vrect) at=10m
.meas tran charge_uc     param='(vrect_10ms_v-vstart)*store*1e6'
.meas tran terminal_max_v max par('max(v(vp), v(vn))')
.meas tran lx_max_v      max v(lx)
.meas tran lx_min_v      min v(lx)

.end
