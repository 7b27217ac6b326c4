flip bench
* ---------------------------------------------------------------------------
* flip.sp  Flip pulses, control current and flip efficiency
* ---------------------------------------------------------------------------

.param voc   = 3.0
.param vrect = 3.3
.param en    = 1
.param vdd   = 3.3
.param cp    = 30n
.param rp    = 600k
.param freq  = 200
.param lind  = 820u
.param rind  = 10

* run length, start of the count and step hold
* The count starts after settle periods. The forms of the stand-in set
* periods and settle (architecture section 9.4).
.param periods = 3
.param settle  = 1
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
vrect vrect 0     {vrect}
ven   en    0     {en*vdd}

xdut  vp vn lx vrect vdd 0 en biasflip

* Cp starts where the bridge conducts at the end of a half cycle, so the
* first zero crossing already gives a comparator edge. From rest at 2 V the
* bridge never conducts against VRECT, and only the restart timer would
* start the flips.
.ic v(vp)={vrect+0.6} v(vn)=-0.6

* ---------------------------------------------------------------------------
* Periods from the preset, counted after the first settle periods
* ---------------------------------------------------------------------------

* trtol makes the step follow each edge; with the default trtol the step
* crosses the 3.5 ns gate droop when the bridge diode takes VP below ground.
* The latches of flip_pulse move at most 0.35 V in a step of 1 us
* (sr_hold), and every hold from 50 ns to 2 us gave the figures of a 10 ns
* hold within 0.5 % at tt (Flip control of the biasflip rectifier,
* section 3.6). KLU solves the same matrix faster.
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu

.csparam stop  = {periods/freq}
.csparam first = {settle/freq}
.csparam half  = {0.5/freq}
.tran {hold} {periods/freq} 0 {hold}

.control
run

* pulses in each half cycle of the source current
* VLOW nears VDD in a falling flip at high VRECT, so a pulse is counted on
* the gate against ground, which sits on VLOW between pulses.
let gate = v(xdut.g)
let top = 0.85 * mean(v(vdd))
let middle = 0.5 * mean(v(vdd))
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
let start = first
while start < stop - half / 2
  let inside = (times ge start) and (times lt start + half)
  let count = floor(mean(rising * inside) * length(rising) + 0.5)
  let least = min(least, count)
  let most = max(most, count)
  let total = total + count
  let start = start + half
end
echo "pulses_least = $&least"
echo "pulses_most = $&most"

* a pulse still high at the end is counted but has no end to measure
let open = gate[size-1] gt top
let ended = total - open
echo "pulses_open = $&open"

* each pulse after the settle periods
* The gate starts to fall about 0.4 us before it crosses 0.85 VDD, so the
* droop window ends where the pulse latch drops, not at that crossing.
let worst_rise = 1e9
let worst_fall = 1e9
let droop = 0
let current_off = 0
let widest = 0
let narrowest = 1
let index = 1
while index le ended
  set rank = "$&index"
  meas tran on when gate=$&top rise=$rank td=$&first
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
meas tran supply avg i(vdd) from=$&first to=$&stop
let control = -supply * 1e6
echo "control_current_ua = $&control"
meas tran lx_max_v max v(lx)
meas tran lx_min_v min v(lx)
meas tran headroom_min_v min room from=$&first to=$&stop
meas tran vlow_over_vrect_v max over from=$&first to=$&stop
.endc

.end
