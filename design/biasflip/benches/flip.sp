flip bench
* ---------------------------------------------------------------------------
* flip.sp  Flip pulses, lag, control current and flip efficiency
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
* Pulses are counted in windows one half cycle long centred on the zero
* crossings of the source current, from the first crossing at or after
* settle periods to the last whose window closes by the end of the run. The
* forms of the stand-in set periods and settle (architecture section 9.4).
.param periods = 3
.param settle  = 1
.param hold    = 2u
.param guard   = 8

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

* pulse guard
* A block that fires again as soon as each pulse ends, as one without
* blanking does, puts dozens of pulses in a window and costs several times
* a clean run. The tally counts the rising swing of P from the opening of
* the first counted window, 1 V a full edge, and the run stops once it
* passes guard rising edges. The counted windows tile the run from that
* opening and no form counts more than four, so 8 edges put two in one
* window; the run then ends where that window closes, so the window is
* counted and flip_pulses_most is missed. A clean run has one edge a
* window, and a pulse stuck high has one edge in all.
.param open_at = {0.5/freq * ceil(2*settle - 1e-6) - 0.25/freq}
btally 0     tally i = {1n/vdd} * max(ddt(v(xdut.p)), 0) * u(time - {open_at})
ctally tally 0     1n
rtally tally 0     1T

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

* bias guess
* From zero Newton iteration can settle on a starved bias_ref, with VBN
* near ground. A guess on VBN alone finds the biased state; one on VBP as
* well ran out of range at ss_cold.
.nodeset v(xdut.vbn)=0.836

* zero_current between pulses
* From zero Newton iteration found zero_current's output node ZON singular,
* with every device on it off. The pulse is off at the preset, so ZON and
* NREF sit at VSS and PREF at VDD, as in vrect_bound.sp.
.nodeset v(xdut.xzero.zon)=0 v(xdut.xzero.nref)=0 v(xdut.xzero.pref)=3.3

* ---------------------------------------------------------------------------
* Periods from the preset, counted after the first settle periods
* ---------------------------------------------------------------------------

* trtol makes the step follow each edge; with the default trtol the step
* crosses the 3.5 ns gate droop when the bridge diode takes VP below ground.
* Every hold from 50 ns to 2 us gave the figures of a 10 ns hold within
* 0.5 % at tt, and with the end-sense latch 2 us gave those of 1 us within
* 0.2 % of control current and 0.1 us of lag at tt, ss_cold, ff_hot and
* sample 7 (Flip control of the biasflip rectifier, section 3.6). KLU
* solves the same matrix faster. Source stepping is left out, because after it ngspice 45 keeps gmin as a shunt on every node for
* the whole run, 0.28 uA of control current on one sample, and the
* transient op that follows failed gmin stepping ignores the preset. With
* the end-sense latch Newton iteration alone no longer reaches the
* operating point, even at itl1 = 30000, and each failed iteration costs
* about 2 ms. At 3000 gmin stepping reaches it for the block and for its
* no_blanking copy, which at 1000 fell through both gmin steppings to the
* transient op (Flip control of the biasflip rectifier, section 5).
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=3000

.csparam stop  = {periods/freq}
.csparam guard = {guard}
.csparam guard_at = {guard - 0.5}
.csparam first = {settle/freq}
.csparam half  = {0.5/freq}
.csparam omega = {6.283185307179586*freq}
.csparam reach = {rp*ip}
.tran {hold} {periods/freq} 0 {hold}

.control
stop when v(tally) > $&guard_at
run

* end of the run
* A run stopped by the guard goes on to the close of the window it
* stopped in and counts the windows up to there. A run that ended short
* for any other reason, such as a step that fell to the floor before the
* tally opened, is left as it is, so its failure stands.
* The first counted crossing and the opening of its window, where the
* tally starts, serve the window count below as well.
let crossing = half * ceil(first / half - 1e-6)
let begin = crossing - half / 2
let ended = time[length(time) - 1]
let tallied = v(tally)[length(time) - 1]
let guarded = 0
if ended lt 0.999 * stop
  if (tallied gt guard_at) and (ended gt begin)
    let guarded = 1
    let closing = half * floor(ended / half + 0.5) + half / 2
    delete all
    if closing lt 0.999 * stop
      stop when time > $&closing
    end
    resume
    let ended = time[length(time) - 1]
  end
end
if guarded
  echo "pulse guard: $&guard rising edges of P, the run stopped at $&ended s"
end
let run_end_ms = ended * 1e3
echo "pulse_guarded = $&guarded"
echo "run_end_ms = $&run_end_ms"

* gate, flip and well vectors
* VLOW nears VDD in a falling flip at high VRECT, so a pulse is counted on
* the gate against ground, which sits on VLOW between pulses.
let gate = v(xdut.g)
let top = 0.85 * mean(v(vdd))
let middle = 0.5 * mean(v(vdd))
let flipped = v(vp) - v(vn)
let swing = abs(flipped)
let sag = v(vdd) - v(xdut.g)
let room = v(vdd) - v(xdut.vlow)
let over = v(xdut.vlow) - v(vrect)
let gap = abs(v(lx) - v(vp))
let size = length(gate)
let rising = (gate[1,size-1] gt top) gt (gate[0,size-2] gt top)
let times = time[1,size-1]

* counted zero crossings
let last = half * floor(ended / half - 0.5 + 1e-6)

* pulse still high at the end
* Such a pulse has no end to measure, so the loop below skips it where it
* lies in a counted window. As the last rise of the run, its rank among the
* rises after the first window opens is known before the loop.
let open = gate[size-1] gt top
let rises = floor(mean(rising) * length(rising) + 0.5)
let early = floor(mean(rising * (times lt begin)) * length(rising) + 0.5)
let open_rank = open * (rises - early)
echo "pulses_open = $&open"

* pulses of each window, then each ended pulse
* The gate starts to fall about 0.4 us before it crosses 0.85 VDD, so the
* droop window ends where the pulse latch drops, not at that crossing.
let least = 1e9
let most = 0
let counted = 0
let measured = 0
let worst_rise = 1e9
let worst_fall = 1e9
let droop = 0
let current_off = 0
let widest = 0
let narrowest = 1
let lag = 0
let lag_early = 1
let lag_late = -1
let lag_vn = 0
let lag_vp = 0
let measured_vn = 0
let measured_vp = 0
let delivered = -1e9
let ring = 0
while crossing le last + half / 4
  let opening = crossing - half / 2
  let inside = (times ge opening) and (times lt crossing + half / 2)
  let count = floor(mean(rising * inside) * length(rising) + 0.5)
  let least = min(least, count)
  let most = max(most, count)
  let index = 1
  while index le count
    let counted = counted + 1
    if counted ne open_rank
      set rank = "$&counted"
      meas tran on when gate=$&top rise=$rank td=$&begin
      meas tran off when gate=$&top fall=1 td=$&on
      meas tran stop_cmd when v(xdut.p)=$&middle fall=1 td=$&on
      meas tran before find flipped at=$&on
      meas tran after find flipped at=$&off
      meas tran inductor find i(lind) at=$&off
      let latch_from = on - 100u
      let latch_to = on + 1u
      meas tran latched when v(xdut.p)=$&middle rise=last from=$&latch_from to=$&latch_to
      let ahead = latched - 0.5u
      meas tran charging find i(vrect) at=$&ahead
      let held = on + 1u
      let latest = stop_cmd - 0.1u
      if latest > held
        meas tran sagged max sag from=$&held to=$&latest
        let droop = max(droop, sagged)
      end
      let gamma = -after / before
      if before > 0
        let worst_rise = min(worst_rise, gamma)
      else
        let worst_fall = min(worst_fall, gamma)
      end
      let current_off = max(current_off, abs(inductor))

      * LX ring after the opening
      * The damper holds V(LX) - V(VP) within 10 mV from 5 us after the
      * gate falls (design review K4). The ring of the undamped block died
      * out within about 30 us, so 100 us covers it.
      let ring_from = off + 5u
      let ring_to = min(off + 100u, ended)
      if ring_to > ring_from
        meas tran ringing max gap from=$&ring_from to=$&ring_to
        let ring = max(ring, ringing)
      end
      let widest = max(widest, off - on)
      let narrowest = min(narrowest, off - on)

      * lag from the end of conduction
      * The bridge stops conducting when the source current falls to
      * Vpk/rp. ngspice 45 has no asin, so it is taken through atan, with
      * the ratio kept below 1.
      if on > opening
        meas tran peak max swing from=$&opening to=$&on
      else
        meas tran peak find swing at=$&on
      end
      let ratio = min(peak / reach, 0.999999)
      let conduction_end = crossing - atan(ratio / sqrt(1 - ratio * ratio)) / omega
      let lag = max(lag, abs(on - conduction_end))
      let lag_early = min(lag_early, on - conduction_end)
      let lag_late = max(lag_late, on - conduction_end)

      * lag of each side
      * VP above VN before the flip means VN conducted and its comparator
      * fired, so the flip belongs to VN.
      let signed = on - conduction_end
      if before > 0
        if abs(signed) > abs(lag_vn)
          let lag_vn = signed
        end
        let measured_vn = measured_vn + 1
      else
        if abs(signed) > abs(lag_vp)
          let lag_vp = signed
        end
        let measured_vp = measured_vp + 1
      end

      * VRECT current as the gate starts to rise
      * The latch and the gate rise within a few ns of each other, and
      * the switching edge moves i(vrect) by tens of uA at the latch and
      * by mA at 0.85 VDD. The bridge current is therefore read 0.5 us
      * before the pulse latch rises through VDD/2, where it moves by
      * under 0.1 uA a microsecond. i(vrect) is positive when the block
      * charges VRECT.
      let delivered = max(delivered, charging)
      let measured = measured + 1
    end
    let index = index + 1
  end
  let crossing = crossing + half
end
echo "pulses_least = $&least"
echo "pulses_most = $&most"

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

* lag and VRECT current, only where a pulse was measured
if measured > 0
  let lag_us = lag * 1e6
  echo "flip_lag_us = $&lag_us"
  let early_us = lag_early * 1e6
  let late_us = lag_late * 1e6
  echo "flip_lag_early_us = $&early_us"
  echo "flip_lag_late_us = $&late_us"
  let delivered_ua = delivered * 1e6
  echo "vrect_at_rise_ua = $&delivered_ua"
  let ring_mv = ring * 1e3
  echo "lx_ring_mv = $&ring_mv"
end
if measured_vn > 0
  let vn_us = lag_vn * 1e6
  echo "flip_lag_vn_us = $&vn_us"
end
if measured_vp > 0
  let vp_us = lag_vp * 1e6
  echo "flip_lag_vp_us = $&vp_us"
end

* supply, LX and the VLOW well
meas tran supply avg i(vdd) from=$&first to=$&ended
let control = -supply * 1e6
echo "control_current_ua = $&control"
meas tran lx_max_v max v(lx)
meas tran lx_min_v min v(lx)
meas tran headroom_min_v min room from=$&first to=$&ended
meas tran vlow_over_vrect_v max over from=$&first to=$&ended
.endc

.end
