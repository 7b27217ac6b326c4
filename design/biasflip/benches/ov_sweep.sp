ov_detect sweep bench
* ---------------------------------------------------------------------------
* ov_sweep.sp  VDD current with VRECT swept slowly through the trip
* ---------------------------------------------------------------------------

.param voc   = 3.0
.param en    = 1
.param vdd   = 3.3
.param cp    = 30n
.param rp    = 600k
.param freq  = 200
.param lind  = 820u
.param rind  = 10

* sweep from 3.35 V to 3.50 V and back over 100 ms
.param low     = 3.35
.param high    = 3.50
.param sweep   = 100m
.param periods = 20
.param hold    = 1u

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
vrect vrect 0     pwl(0 {low} {sweep/2} {high} {sweep} {low})
ven   en    0     {en*vdd}

xdut  vp vn lx vrect vdd 0 en biasflip

.ic v(vp)={low+0.35} v(vn)=-0.35

* The restart timer starts from its reset, as just after a flip; from its
* operating point the ramp sits at VDD and would kick at the first step.
.ic v(xdut.xrestart.ramp)=0

* timer threshold guess
* The threshold is a current into 40 MOhm. Under signoff's combined
* library, whose res_xhigh_po is a voltage-dependent behavioural resistor,
* Newton iteration from zero spent its whole iteration limit there before
* gmin stepping; a start near its value (0.72 to 0.84 V at tt) avoids it.
.nodeset v(xdut.xrestart.vtr)=0.75

.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=30000

.csparam stop   = {periods/freq}
.csparam period = {1/freq}
.tran {hold} {periods/freq} 0 {hold}

.control
run

* average and worst period of the VDD current
meas tran drawn avg i(vdd) from=0 to=$&stop
let average_ua = -drawn * 1e6
let worst = 0
let start = 0
while start lt stop - 0.5 * period
  let finish = start + period
  meas tran window avg i(vdd) from=$&start to=$&finish
  if -window > worst
    let worst = -window
  end
  let start = finish
end
let worst_period_ua = worst * 1e6

* trips seen on the sweep
meas tran trip find v(vrect) when v(xdut.ov)=1.65 rise=1
meas tran release find v(vrect) when v(xdut.ov)=1.65 fall=1
echo "average_ua = $&average_ua"
echo "worst_period_ua = $&worst_period_ua"
.endc

.end
