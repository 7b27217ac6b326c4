restart bench
* ---------------------------------------------------------------------------
* restart.sp  Periods from a beam stall to the first comparator flip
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

* first start phase, number of phases 90 degrees apart, run length and step hold
* signoff runs the four phases in one run; the stand-in runs one a job.
.param phase   = 0
.param phases  = 4
.param periods = 6
.param hold    = 2u

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}

* transducer, phase in degrees
iin   vn    vp    sin(0 {ip} {freq} 0 0 {phase})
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

* ---------------------------------------------------------------------------
* Stalled state at t = 0
* ---------------------------------------------------------------------------

* open-circuit steady state
* VP - VN lags the source current by atan(2 pi f Rp Cp), 87.5 degrees, and
* has the amplitude Voc. The lower terminal is placed on ground, where its
* bridge diode holds it.
.param vstart = {voc*sin(phase*0.017453292519943295 - atan(6.283185307179586*freq*rp*cp))}
* Newton iteration found no operating point from an .ic on both terminals
* at three of the four phases, and the transient op does not hold a preset,
* so sources hold the terminals through switches that open at 1 us.
vholdp holdp   0     {max(vstart, 0)}
vholdn holdn   0     {max(-vstart, 0)}
vfree  release 0     pwl(0 1 1u 1 1.1u 0)
sholdp vp      holdp release 0 release
sholdn vn      holdn release 0 release
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15

* timer ramp at zero, a stall that began just after a flip
* ngspice only warns about an .ic on a node that does not exist, so the
* control block reads the ramp to make such a netlist fail.
.ic v(xdut.xrestart.ramp)=0

* phases that a kick cannot restart
* The timer starts from its preset, so the first kick comes one timer period
* after t = 0. With a timer of one source period (5 ms), Cp holds at that
* kick the voltage of t = 0, Voc sin(phase - 87.5 deg): -3.00, +0.13, +3.00
* and -0.13 V at 0, 90, 180 and 270 degrees. A kick lifts the swing to
* VRECT + 2 Vd only from about 1.1 V across Cp at tt, |sin| above 0.37, so
* 90 and 270 lie in the window and the others do not. Each later kick of a
* 5 ms timer meets the same phase and does nothing either. The window
* recurs every half period, so it holds two of the four phases or none. A
* timer of 4 ms moves it onto 0 and 180, just inside at 1.05 V, and one of
* 3, 4.5 or 5.5 ms leaves every phase outside it.

* ---------------------------------------------------------------------------
* Periods from the stall
* ---------------------------------------------------------------------------

* operating point guesses
* Newton iteration from zero wanders on three weak nodes: the timer
* threshold, a current into 40 MOhm (0.72 to 0.84 V), the ov_detect
* comparator fed by nanoamperes, and the bias lines. Guesses at their tt
* values, which .nodeset drops once the first solution is found, bring the
* operating point within 1000 iterations or dynamic gmin stepping at every
* phase and at tt, tt_cold, ss_cold and ff_hot.
.nodeset v(xdut.xrestart.vtr)=0.75 v(xdut.vbn)=0.836 v(xdut.vbp)=2.159
.nodeset v(xdut.xov.cmp)=0 v(xdut.ov)=0 v(xdut.enb)=3.3

* Source stepping stays off, because the stand-in refuses a run after it
* (gmin is left as a shunt on every node), and so does the transient op,
* which itl1 = 1000 with the guesses above never reached in the runs of
* the restart datasheet. trtol and the hold follow flip.sp.
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=1000

.csparam stop   = {periods/freq}
.csparam rate   = {freq}
.csparam span   = {periods}
.csparam first  = {phase}
.csparam count  = {phases}
.csparam armed  = {vdd/2}
.tran {hold} {periods/freq} 0 {hold}

.control
* each start phase
* reset evaluates the .csparam values again, so the first phase is read
* once; every phase prints its own restart_periods, and each is judged.
let base = first
let turn = 0
while turn < count
let start = base + 90 * turn
alterparam phase = $&start
reset

* stop at an armed side
* A comparator flip needs an armed side, so the run stops once either arm
* latch sets and then goes on a millisecond at a time until that flip has
* begun. Nothing after the first comparator flip is read.
delete all
stop when v(xdut.xpulse.an) > $&armed
stop when v(xdut.xpulse.ap) > $&armed
let until = 2 * stop
let before = -1
run
echo "start_phase_deg = $&start"

let judged = 0
while judged eq 0

* a stopped run ends the bench
* ngspice goes on with the control block after a failed run, so a run that
* stopped short would make the later phases run for nothing. The bench
* quits with exit code 1 and no figure, as the power and bound benches do.
* A run held by one of the stops above has an arm latch set or has reached
* its millisecond.
let reached = 0
if length(time) > 1
  let reached = time[length(time) - 1]
end
let held = 0
if length(time) > 1
  let held = (v(xdut.xpulse.an)[length(time) - 1] gt armed) or (v(xdut.xpulse.ap)[length(time) - 1] gt armed)
  let held = held or (reached ge until - 1n)
end
* A stretch that did not move the run on, as where the transient fails at
* once, ends the bench too rather than resuming it again.
if reached le before
  let held = 0
end
if reached < 0.999 * stop
  if held eq 0
    echo "restart bench: the run from $&start degrees ended at $&reached s"
    quit 1
  end
end

* pulse, kick and ramp vectors
* Only pulses that began at least 10 us before the end of the data are
* read, so each has the 2 us after its start that the kick test takes.
let middle = 0.5 * mean(v(vdd))
let pulse = v(xdut.p)
let kick = v(xdut.kick)
let ramp = v(xdut.xrestart.ramp)
let flipped = v(vp) - v(vn)
let size = length(pulse)
let recent = time[1,size-1] lt (reached - 10u)
let rising = (pulse[1,size-1] gt middle) gt (pulse[0,size-2] gt middle)
let rises = floor(mean(rising * recent) * (size - 1) + 0.5)
let requests = (kick[1,size-1] gt middle) gt (kick[0,size-2] gt middle)
let expiries = floor(mean(requests) * (size - 1) + 0.5)

* each pulse, kick or comparator
* The pulse that a kick starts crosses VDD/2 a few nanoseconds before kick
* does, because flip_pulse switches below VDD/2, and kick stays high for
* microseconds after it while the ramp discharges. A pulse is taken as a
* kick where kick was high from the end of the previous pulse to 2 us after
* its own start.
let kicks = 0
let found = 0
let restart = stop
let first_kick = 0
let opening = 0
let index = 1
while index le rises
  set rank = "$&index"
  meas tran edge when v(xdut.p)=$&middle rise=$rank
  let closing = edge + 2u
  meas tran kicked max kick from=$&opening to=$&closing
  if kicked > middle
    let kicks = kicks + 1
    if kicks eq 1
      let first_kick = edge
    end
  else
    if found eq 0
      let restart = edge
      let found = 1
    end
  end
  if index < rises
    meas tran ended when v(xdut.p)=$&middle fall=1 td=$&edge
    let opening = ended
  end
  let index = index + 1
end

* on to the comparator flip
if found > 0
  let judged = 1
end
if reached ge 0.999 * stop
  let judged = 1
end
if judged eq 0
  delete all
  let until = reached + 1m
  stop when time > $&until
  let before = reached
  resume
end
end

* restart and kicks
* Without a comparator flip the run length is given, so the row fails.
let restart_periods = span
if found > 0
  let restart_periods = restart * rate
end
let run_end_ms = reached * 1e3
echo "restart_periods = $&restart_periods"
echo "restart_found = $&found"
echo "run_end_ms = $&run_end_ms"
echo "kicks = $&kicks"
if kicks > 0
  let first_kick_ms = first_kick * 1e3
  echo "first_kick_ms = $&first_kick_ms"
  meas tran first_kick_cp_v find flipped at=$&first_kick
end

* timer
if expiries > 0
  meas tran expiry when kick=$&middle rise=1
  let timer_ms = expiry * 1e3
  echo "timer_ms = $&timer_ms"
end
meas tran ramp_peak_v max ramp
let turn = turn + 1
end
.endc

.end
