zero-crossing comparator tail bench
* ---------------------------------------------------------------------------
* zc_tail.sp  Bridge current at which each comparator fires on a falling tail
* ---------------------------------------------------------------------------

.include sizes.spice

.param vdd   = 3.3
.param slope = 70m

* supply and bias
vdd   vdd   0     {vdd}
xbias vdd   0     vbn vbp bias_ref

* comparators on two forward-biased lower bridge diodes
* As in zc_trip.sp, the VP terminal also carries the lower clamp diode.
xzc   vp    vn    cp  cn  vdd 0 vbn vbp zc_comp
xdp   0     vp    sky130_fd_pr__diode_pw2nd_05v5 area={bridge_diode_w*bridge_diode_l} perim={2*(bridge_diode_w+bridge_diode_l)}
xcp   0     vp    sky130_fd_pr__diode_pw2nd_05v5 area={clamp_diode_w*clamp_diode_l} perim={2*(clamp_diode_w+clamp_diode_l)}
xdn   0     vn    sky130_fd_pr__diode_pw2nd_05v5 area={bridge_diode_w*bridge_diode_l} perim={2*(bridge_diode_w+bridge_diode_l)}

* falling tail
* The bridge current of the flip bench falls by about 70 nA a microsecond
* at the end of conduction at tt, Voc = 2 V. Both tails start at 40 uA
* after 100 us of settling and reach zero at 40 uA / slope.
.csparam fall = {40u/slope}
ip    vp    0     pwl(0 40u 100u 40u {100u + 40u/slope} 0)
in    vn    0     pwl(0 40u 100u 40u {100u + 40u/slope} 0)

.options gmin=1e-12 method=gear reltol=1e-4
.tran 0.1u {150u + 40u/slope} 0 0.2u

.control
run
let rate = 40u / fall
meas tran fire_p when v(cp)=1.65 fall=1 td=100u
meas tran fire_n when v(cn)=1.65 fall=1 td=100u
let zc_tail_vp_ua = (40u - rate * (fire_p - 100u)) * 1e6
let zc_tail_vn_ua = (40u - rate * (fire_n - 100u)) * 1e6
echo "zc_tail_vp_ua = $&zc_tail_vp_ua"
echo "zc_tail_vn_ua = $&zc_tail_vn_ua"
.endc

.end
