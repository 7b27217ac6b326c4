vrect bound bench
* ---------------------------------------------------------------------------
* vrect_bound.sp  VRECT on 1 uF with no load
* ---------------------------------------------------------------------------

.param voc    = 3.0
.param vstart = 3.2
.param store  = 1u
.param en     = 1
.param vdd    = 3.3
.param cp     = 30n
.param rp     = 600k
.param freq   = 200
.param lind   = 820u
.param rind   = 10

* run length and step hold
.param periods = 20
.param hold    = 1u

* stall guard
* The hold switch is open from free on. A run that has not passed it after
* guard accepted time points is crawling, and quits with exit code 1 and
* no figure. The stand-in passes free within 50 points at every corner, 21
* at tt; under signoff's combined library sample 13 crawled at steps near
* 1 fs, and a crawl costs about 0.1 s a point there.
.param free    = 1.1u
.param guard   = 100
.csparam free_s  = {free}
.csparam guard_n = {guard}
.csparam stop_s  = {periods/freq}

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}

* transducer
iin   vn    vp    sin(0 {ip} {freq})
cp    vp    vn    {cp}
rp    vp    vn    {rp}

* off-chip inductor
lind  vp    lx_l  {lind}
rind  lx_l  lx    {rind}

* supplies and store, no load
vdd    vdd   0     {vdd}
ven    en    0     {en*vdd}
cstore vrect 0     {store}

* start of the store
* A store on .ic alone left Newton iteration and both gmin steppings
* without an operating point, and the transient op does not hold the
* preset, so a source holds VRECT through a switch that opens at 1 us.
vhold  hold    0     {vstart}
vfree  release 0     pwl(0 1 1u 1 {free} 0)
shold  vrect   hold  release 0 release
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15

xdut  vp vn lx vrect vdd 0 en biasflip

* preset
* Cp starts 0.35 V past each bridge diode, as in flip.sp, so the first zero
* crossing already gives a comparator edge.
.ic v(vp)={vstart+0.35} v(vn)=-0.35

* The restart timer starts from its reset, as just after a flip; from its
* operating point the ramp sits at VDD and would kick at the first step.
.ic v(xdut.xrestart.ramp)=0

* ---------------------------------------------------------------------------
* Twenty periods
* ---------------------------------------------------------------------------

* operating point guesses
* As in restart.sp: the timer threshold, the ov_detect comparator and the
* bias lines, at their tt values, which .nodeset drops once the first
* solution is found.
.nodeset v(xdut.xrestart.vtr)=0.75 v(xdut.vbn)=0.836 v(xdut.vbp)=2.159
.nodeset v(xdut.xov.cmp)=0 v(xdut.ov)=0 v(xdut.enb)=3.3

* zero_current between pulses
* Under signoff's combined library at ff_cold, Newton iteration from zero
* found zero_current's output node ZON singular, with every device on it
* off, and the transient op that followed ran on without end. With ZON and
* both references at their idle levels the op fails within seconds there,
* as at the other corners, where the bridge stalls anyway.
.nodeset v(xdut.xzero.zon)=0 v(xdut.xzero.nref)=0 v(xdut.xzero.pref)=3.3

* Source stepping stays off, because the stand-in refuses a run after it
* (gmin is left as a shunt on every node), and so does the transient op.
* Without the guesses, itl1 = 1000 to 10000 ended at tt in the transient
* op; with them, 1000 iterations or dynamic gmin stepping reach the
* operating point at tt, tt_cold, ss_hot and ff_hot and on samples 1 and 2.
* trtol and the hold follow flip.sp.
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=1000

.tran {hold} {periods/freq} 0 {hold}

.control
stop after $&guard_n
run
let reached = vecmax(time)
if reached < free_s
  echo "stalled at $&reached s, short of $&free_s s within $&guard_n time points"
  quit 1
end
resume

* a stopped run ends the bench
* ngspice goes on with the control block after a failed run, so a run that
* stopped short quits with exit code 1 and no figure, as the power and
* restart benches do.
let reached = vecmax(time)
if reached < 0.999 * stop_s
  echo "vrect bound bench: the run ended at $&reached s, short of $&stop_s s"
  quit 1
end

* pulse and block vectors
let middle = 0.5 * mean(v(vdd))
let pulse = v(xdut.p)
let level = v(vrect)
let blocked = v(xdut.ov) gt middle
let size = length(pulse)
let rising = (pulse[1,size-1] gt middle) gt (pulse[0,size-2] gt middle)
let steps = time[1,size-1] - time[0,size-2]

* flips
let flips = floor(mean(rising) * (size - 1) + 0.5)
echo "flips = $&flips"
if flips > 0
  meas tran last_flip when v(xdut.p)=$&middle rise=last
  let last_flip_ms = last_flip * 1e3
  echo "last_flip_ms = $&last_flip_ms"
  meas tran vrect_at_last find v(vrect) at=$&last_flip
  let rise_after_last_v = vecmax(level) - vrect_at_last
  echo "rise_after_last_v = $&rise_after_last_v"
end

* time blocked by ov_detect
let ov_blocked_ms = mean(blocked[0,size-2] * steps) * (size - 1) * 1e3
echo "ov_blocked_ms = $&ov_blocked_ms"

* VRECT
meas tran vrect_max_v max v(vrect)
let vrect_end_v = level[size-1]
echo "vrect_end_v = $&vrect_end_v"
.endc

.end
