flip bench with EN cut in every pulse
* ---------------------------------------------------------------------------
* en_cut.sp  EN falling in the middle of every flip pulse
* ---------------------------------------------------------------------------

.param voc   = 3.0
.param vrect = 3.3
.param vdd   = 3.3
.param cp    = 30n
.param rp    = 600k
.param freq  = 200
.param lind  = 820u
.param rind  = 10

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

* EN falls 5 us after the gate rises, through a 5 us RC on a copy of the
* gate, and comes back once the gate has been low for a while. EN moves
* through a 100 ns RC, as from a pin.
bgate gcopy 0     v=v(xdut.g)
rcut  gcopy gcut  5k
ccut  gcut  0     1n
ben   enb   0     v={vdd}*(v(gcut) < 0.6*{vdd} ? 1 : 0)
ren   enb   en    10k
cen   en    0     10p

xdut  vp vn lx vrect vdd 0 en biasflip

* Cp starts where the bridge conducts at the end of a half cycle, so the
* first zero crossing already gives a comparator edge. From rest at 2 V the
* bridge never conducts against VRECT, and only the restart timer would
* start the flips. A preset of 0.6 V drives some mA through the diodes,
* whose current then falls through the replica's trip of about 12 uA at
* 0.15 ms, long before the bridge stops, so the preset is 0.35 V.
.ic v(vp)={vrect+0.35} v(vn)=-0.35

* The restart timer starts from its reset, as just after a flip; from its
* operating point the ramp sits at VDD and would kick at the first step.
.ic v(xdut.xrestart.ramp)=0

* timer threshold guess
* The threshold is a current into 40 MOhm. Under signoff's combined
* library, whose res_xhigh_po is a voltage-dependent behavioural resistor,
* Newton iteration from zero spent its whole iteration limit there before
* gmin stepping; a start near its value (0.72 to 0.84 V at tt) avoids it.
.nodeset v(xdut.xrestart.vtr)=0.75

* ---------------------------------------------------------------------------
* Three periods from rest, counted at the zero crossings from 5 ms
* ---------------------------------------------------------------------------

* Solver settings and step hold as in the flip bench.
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=1000

.tran 1u 15m 0 1u

.control
run

* pulses in the window of each zero crossing of the source current
* As in the flip bench, each window is one half cycle long and centred on
* its crossing. The crossings at 5, 7.5, 10 and 12.5 ms are counted, so the
* windows run from 3.75 ms to 13.75 ms.
* VLOW nears VDD in a falling flip at high VRECT, so a pulse is counted on
* the gate against ground, which sits on VLOW between pulses.
let gate = v(xdut.g)
let top = 0.85 * mean(v(vdd))
let flipped = v(vp) - v(vn)
let sag = v(vdd) - v(xdut.g)
let room = v(vdd) - v(xdut.vlow)
let over = v(xdut.vlow) - v(vrect)
let size = length(gate)
let rising = (gate[1,size-1] gt top) gt (gate[0,size-2] gt top)
let times = time[1,size-1]
let least = 1e9
let most = 0
let total = 0
let crossing = 5m
while crossing < 13m
  let inside = (times ge crossing - 1.25m) and (times lt crossing + 1.25m)
  let count = floor(mean(rising * inside) * length(rising) + 0.5)
  let least = min(least, count)
  let most = max(most, count)
  let total = total + count
  let crossing = crossing + 2.5m
end
echo "pulses_least = $&least"
echo "pulses_most = $&most"

* each counted pulse
* The droop window ends where the pulse latch drops, as in the flip bench.
let middle = 0.5 * mean(v(vdd))
let worst_rise = 1e9
let worst_fall = 1e9
let droop = 0
let current_off = 0
let widest = 0
let narrowest = 1
let index = 1
while index le total
  set rank = "$&index"
  meas tran on when gate=$&top rise=$rank td=3.75m
  meas tran off when gate=$&top fall=1 td=$&on
  meas tran stop_cmd when v(xdut.p)=$&middle fall=1 td=$&on
  meas tran before find flipped at=$&on
  meas tran after find flipped at=$&off
  meas tran inductor find i(lind) at=$&off
  let held = on + 1u
  let last = stop_cmd - 0.1u
  if last > held
    meas tran sagged max sag from=$&held to=$&last
    let droop = max(droop, sagged)
  end
  let gamma = -after / before
  if before > 0
    let worst_rise = min(worst_rise, gamma)
  else
    let worst_fall = min(worst_fall, gamma)
  end
  let current_off = max(current_off, abs(inductor))
  let widest = max(widest, off - on)
  let narrowest = min(narrowest, off - on)
  let index = index + 1
end
let worst = min(worst_rise, worst_fall)
echo "flip_efficiency = $&worst"
echo "gamma_vn_rising = $&worst_rise"
echo "gamma_vn_falling = $&worst_fall"
echo "gate_droop_v = $&droop"
let current_ma = current_off * 1e3
echo "inductor_off_ma = $&current_ma"
let widest_us = widest * 1e6
let narrowest_us = narrowest * 1e6
echo "pulse_widest_us = $&widest_us"
echo "pulse_narrowest_us = $&narrowest_us"

* supply, LX and the VLOW well
meas tran supply avg i(vdd) from=5m to=15m
let control = -supply * 1e6
echo "control_current_ua = $&control"
meas tran lx_max_v max v(lx)
meas tran lx_min_v min v(lx)
meas tran headroom_min_v min room from=5m to=15m
meas tran vlow_over_vrect_v max over from=5m to=15m
.endc

.end
