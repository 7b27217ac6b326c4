power bench
* ---------------------------------------------------------------------------
* power.sp  Best VRECT power of the block and of the bridge alone
* ---------------------------------------------------------------------------

* The points of every rectifier run in this one ngspice process (design
* review R9). The block sits on one transducer and the bridge cell alone on
* a second, each with its own VRECT source, and alterparam with reset moves
* both to their next point. Each point runs the block and the bridge in
* transients of their own, the other one's source off.
.param voc     = 3.0
.param vrect   = 3.3
.param vbridge = 0.9
.param en      = 1
.param supply  = 1
.param block   = 1
.param alone   = 1
.param vdd     = 3.3
.param cp      = 30n
.param rp      = 600k
.param freq    = 200
.param lind    = 820u
.param rind    = 10

* run length and step holds
* A point runs lead - 0.2 ms plus periods source periods and is measured
* over its last whole period. The block with EN high holds its step as the
* flip bench does; the runs without flips (the bridge alone, the block with
* EN low or VDD at 0 V) take a coarser hold. The forms of the stand-in set
* periods (architecture section 9.4).
.param periods = 2
.param hold    = 2u
.param coarse  = 10u

* extent
* A fault entry that reads only ratio_3v runs the 3 V series alone, with
* amplitudes = 1 and coldstart = 0.
.param amplitudes = 2
.param coldstart  = 1

* preset
* The source crosses zero lead after the start, and Cp starts in
* conduction with preset across each diode. The source then still gives
* 66 uA at Voc = 3 V, so the bridge is conducting again within about
* 0.15 ms and the diode current falls through the comparator's trip only
* at the end of conduction. From there on Cp is clamped as in the steady
* state, so the measured period starts 0.2 ms before that zero crossing,
* before the first flip.
.param lead    = 0.5m
.param preset  = 0.5

* Numparam has no pi in the kit's compatibility mode, so 2*pi is written out.
.param ip    = {voc*sqrt(1/rp**2 + (6.283185307179586*freq*cp)**2)}
.param phase = {180 - 360*freq*lead}

* block: transducer, inductor and supplies
iin   vn    vp    sin(0 {ip*block} {freq} 0 0 {phase})
cp    vp    vn    {cp}
rp    vp    vn    {rp}
lind  vp    lx_l  {lind}
rind  lx_l  lx    {rind}
vdd   vdd   0     {vdd*supply*block}
vrect vrect 0     {vrect*block}
ven   en    0     {en*supply*vdd*block}
xdut  vp vn lx vrect vdd 0 en biasflip

* bridge cell alone on its own transducer
iinb  vnb   vpb   sin(0 {ip*alone} {freq} 0 0 {phase})
cpb   vpb   vnb   {cp}
rpb   vpb   vnb   {rp}
vbrg  vrb   0     {vbridge}
xbrg  vpb vnb vrb 0 bridge

* idle rectifier
* The block and the bridge alone once shared each transient. Where a kick
* started a flip from rest (the 2 V series at 2.3 V and 2.8 V at tt_cold
* and ff_cold), the block's gate charge lifted both floating terminals by
* 0.8 V within 1 ns, the step fell to 10 ps, and the idle bridge, its
* diodes at 0.26 V forward on 30 nF, no longer converged on its source
* current: "Timestep too small" on vbrg#branch at 4.4458 ms. The rectifier
* that is not measured now sits with its source off and its terminals at
* 0 V, so its currents stay at leakage whatever the other one's steps. The
* idle block also has VRECT and VDD at 0 V, since with VRECT held up it
* still took 9,996 time points of the bridge's 5.3 ms against 538.
.ic v(vp)={(vrect+preset)*block} v(vn)={-preset*block}
.ic v(vpb)={(vbridge+preset)*alone} v(vnb)={-preset*alone}

* The restart timer starts from its reset, as just after a flip; from its
* operating point the ramp sits at VDD and would kick at the first step.
.ic v(xdut.xrestart.ramp)=0

* timer threshold guess
* The threshold is a current into 40 MOhm. Under signoff's combined
* library, whose res_xhigh_po is a voltage-dependent behavioural resistor,
* Newton iteration from zero spent its whole iteration limit there before
* gmin stepping; a start near its value (0.72 to 0.84 V at tt) avoids it.
.nodeset v(xdut.xrestart.vtr)=0.75

* bias guess, as in the restart bench
.nodeset v(xdut.vbn)=0.836 v(xdut.vbp)=2.159

* Solver settings as in the flip bench: no source stepping, whose gmin
* stays as a shunt on every node, and Newton iteration alone to the
* operating point (Flip control of the biasflip rectifier, section 5).
.options gmin=1e-10 reltol=1e-3 method=gear trtol=1 klu srcsteps=0 itl1=1000

.csparam vdd_now = {vdd}
.csparam period = {1/freq}
.csparam begin  = {lead - 0.2m + (periods - 1)/freq}
.csparam stop   = {lead - 0.2m + periods/freq}
.csparam steph  = {hold}
.csparam amplitudes_now = {amplitudes}
.csparam coldstart_now  = {coldstart}
.csparam stepc  = {coarse}

.save i(vrect) i(vdd) i(vbrg) v(xdut.g)

.control

* ---------------------------------------------------------------------------
* Points
* ---------------------------------------------------------------------------

* Series 0 to 5, five points each: the block with EN high at 3 V and 2 V,
* the bridge alone at 3 V and 2 V, the block with EN low and VDD at 3.3 V,
* and the block with VDD at 0 V, both at 3 V. 3.3 V is a point of the
* block with EN high. The bridge's best lies near (Voc - 2 Vd) / 2, 0.8 to
* 1.0 V at 3 V and 0.3 to 0.5 V at 2 V over the corners.
let volts = vector(30)
let watts = vector(30)
let index = 0
while index lt 5
  let volts[index] = 1.3 + 0.5 * index
  let volts[5 + index] = 1.3 + 0.5 * index
  let volts[10 + index] = 0.5 + 0.2 * index
  let volts[15 + index] = 0.2 + 0.1 * index
  let volts[20 + index] = 0.5 + 0.2 * index
  let volts[25 + index] = 0.5 + 0.2 * index
  let index = index + 1
end
let ran = vector(6) * 0
let flips_least = 1e9
let flips_most = 0
let vdd_most = 0
let runs = 0

* ---------------------------------------------------------------------------
* Block with EN high, bridge alone beside it
* ---------------------------------------------------------------------------

* Net power is VRECT power less VDD power. The bridge alone carries no
* control, and its VRECT power is the divisor of the ratios (design
* review S4).
*
* ngspice 45 reads a vector of another plot as const.name but cannot
* assign one, so each run's figures go back to the const plot through
* shell variables after its plot is destroyed.
*
* a stopped point ends the bench
* ngspice goes on with the control block after a failed run, so a point
* that stopped short would make the later points run for nothing; the
* bench quits with exit code 1 and no figure.
let amplitude = 0
while amplitude lt amplitudes_now
  let ran[amplitude] = 1
  let ran[amplitude + 2] = 1
  let voc_now = 3 - amplitude
  let point = 0
  while point lt 5
    let here = volts[5 * amplitude + point]
    let there = volts[10 + 5 * amplitude + point]
    alterparam voc = $&voc_now
    alterparam vrect = $&here
    alterparam vbridge = $&there
    alterparam en = 1
    alterparam supply = 1
    alterparam block = 1
    alterparam alone = 0
    reset
    tran $&steph $&stop 0 $&steph
    if vecmax(time) lt 0.999 * const.stop
      echo "power bench: the point at $&const.here V ended short of $&const.stop s"
      quit 1
    end
    meas tran charge avg i(vrect) from=$&const.begin to=$&const.stop
    meas tran supplied avg i(vdd) from=$&const.begin to=$&const.stop
    let top = 0.85 * const.vdd_now
    let gate = v(xdut.g)
    let size = length(gate)
    let inside = (time[1,size-1] ge const.begin) and (time[1,size-1] lt const.stop)
    let rising = ((gate[1,size-1] gt top) gt (gate[0,size-2] gt top)) * inside
    let count = floor(mean(rising) * length(rising) + 0.5)
    let block_uw = (charge * const.here + supplied * const.vdd_now) * 1e6
    let control_uw = -supplied * const.vdd_now * 1e6
    set block_now = "$&block_uw"
    set control_now = "$&control_uw"
    set count_now = "$&count"
    destroy all
    setplot const

    * bridge alone, no flip, so the coarser hold
    alterparam block = 0
    alterparam alone = 1
    reset
    tran $&stepc $&stop 0 $&stepc
    if vecmax(time) lt 0.999 * const.stop
      echo "power bench: the bridge point at $&const.there V ended short of $&const.stop s"
      quit 1
    end
    meas tran alone avg i(vbrg) from=$&const.begin to=$&const.stop
    let bridge_uw = alone * const.there * 1e6
    set bridge_now = "$&bridge_uw"
    destroy all
    setplot const
    let runs = runs + 1
    let watts[5 * amplitude + point] = $block_now
    let watts[10 + 5 * amplitude + point] = $bridge_now
    let vdd_most = max(vdd_most, $control_now)
    let flips_least = min(flips_least, $count_now)
    let flips_most = max(flips_most, $count_now)
    let runs = runs + 1
    let point = point + 1
  end
  let amplitude = amplitude + 1
end

* ---------------------------------------------------------------------------
* Block with EN low, then with VDD at 0 V
* ---------------------------------------------------------------------------

* coldstart_fraction is the VRECT power with VDD at 0 V over that with EN
* low and VDD at 3.3 V, as the limits file words it; the fraction of the
* bridge alone is printed beside it. Neither run flips, so both take the
* coarser hold.
let mode = 0
while mode lt 2 * coldstart_now
  let ran[mode + 4] = 1
  let point = 0
  while point lt 5
    let here = volts[20 + 5 * mode + point]
    let there = volts[10 + point]
    let powered = 1 - mode
    alterparam voc = 3
    alterparam vrect = $&here
    alterparam vbridge = $&there
    alterparam en = 0
    alterparam supply = $&powered
    alterparam block = 1
    alterparam alone = 0
    reset
    tran $&stepc $&stop 0 $&stepc
    if vecmax(time) lt 0.999 * const.stop
      echo "power bench: the passive point at $&const.here V ended short of $&const.stop s"
      quit 1
    end
    meas tran charge avg i(vrect) from=$&const.begin to=$&const.stop
    let passive_uw = charge * const.here * 1e6
    set passive_now = "$&passive_uw"
    destroy all
    setplot const
    let watts[20 + 5 * mode + point] = $passive_now
    let runs = runs + 1
    let point = point + 1
  end
  let mode = mode + 1
end

* ---------------------------------------------------------------------------
* Best point of each series
* ---------------------------------------------------------------------------

* The peak of the parabola through the best point and its two neighbours
* is taken only where the best point is interior and the peak lies between
* the neighbours; otherwise the best simulated point stands (design review
* S5, T1).
let best_v = vector(6)
let best_uw = vector(6)
let series = 0
while series lt 6
  let first = 5 * series
  let k = first
  let index = first + 1
  while index lt first + 5
    if watts[index] gt watts[k]
      let k = index
    end
    let index = index + 1
  end
  let best_v[series] = volts[k]
  let best_uw[series] = watts[k]
  if (k gt first) and (k lt first + 4)
    let x0 = volts[k - 1]
    let x1 = volts[k]
    let x2 = volts[k + 1]
    let y0 = watts[k - 1]
    let y1 = watts[k]
    let y2 = watts[k + 1]
    let denom = (x0 - x1) * (x0 - x2) * (x1 - x2)
    let a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denom
    let b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denom
    if a lt 0
      let vertex = -b / (2 * a)
      if (vertex gt x0) and (vertex lt x2)
        let best_v[series] = vertex
        let best_uw[series] = y1 + a * (vertex - x1) * (vertex - x1) + (2 * a * x1 + b) * (vertex - x1)
      end
    end
  end
  let series = series + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* each point's power, numbered from the lowest VRECT of its series
let index = 0
while index lt 30
  let which = floor(index / 5)
  let rank = index - 5 * which + 1
  let at_uw = watts[index]
  if ran[which] eq 0
    let which = -1
  end
  if which eq 0
    echo "biasflip_3v_uw_$&rank = $&at_uw"
  end
  if which eq 1
    echo "biasflip_2v_uw_$&rank = $&at_uw"
  end
  if which eq 2
    echo "bridge_3v_uw_$&rank = $&at_uw"
  end
  if which eq 3
    echo "bridge_2v_uw_$&rank = $&at_uw"
  end
  if which eq 4
    echo "enlow_uw_$&rank = $&at_uw"
  end
  if which eq 5
    echo "coldstart_uw_$&rank = $&at_uw"
  end
  let index = index + 1
end

echo "runs = $&runs"
echo "flips_least = $&flips_least"
echo "flips_most = $&flips_most"
echo "vdd_power_most_uw = $&vdd_most"
let v0 = best_v[0]
let p0 = best_uw[0]
let v1 = best_v[1]
let p1 = best_uw[1]
let v2 = best_v[2]
let p2 = best_uw[2]
let v3 = best_v[3]
let p3 = best_uw[3]
let v4 = best_v[4]
let p4 = best_uw[4]
let v5 = best_v[5]
let p5 = best_uw[5]
echo "biasflip_best_v_3v = $&v0"
echo "biasflip_best_uw_3v = $&p0"
echo "bridge_best_v_3v = $&v2"
echo "bridge_best_uw_3v = $&p2"

* ratios only over a bridge that delivers power
if p2 gt 0
  let ratio = p0 / p2
  echo "ratio_3v = $&ratio"
end
if ran[1] gt 0
  echo "biasflip_best_v_2v = $&v1"
  echo "biasflip_best_uw_2v = $&p1"
  echo "bridge_best_v_2v = $&v3"
  echo "bridge_best_uw_2v = $&p3"
  if p3 gt 0
    let ratio = p1 / p3
    echo "ratio_2v = $&ratio"
  end
end
if ran[4] gt 0
  echo "enlow_best_v = $&v4"
  echo "enlow_best_uw = $&p4"
  echo "coldstart_best_v = $&v5"
  echo "coldstart_best_uw = $&p5"
  if p4 gt 0
    let fraction = p5 / p4
    echo "coldstart_fraction = $&fraction"
  end
  if p2 gt 0
    let fraction = p5 / p2
    echo "coldstart_over_bridge = $&fraction"
  end
end
.endc

.end
