zero-crossing comparator trip bench
* ---------------------------------------------------------------------------
* zc_trip.sp  Bridge current at which each comparator trips
* ---------------------------------------------------------------------------

.include sizes.spice

.param vdd = 3.3

* supply and bias
vdd   vdd   0     {vdd}
xbias vdd   0     vbn vbp bias_ref

* comparators on two forward-biased lower bridge diodes
* The VP terminal also carries the lower clamp diode through the inductor,
* so its comparator sees both junctions, as in the block.
xzc   vp    vn    cp  cn  vdd 0 vbn vbp zc_comp
xdp   0     vp    sky130_fd_pr__diode_pw2nd_05v5 area={bridge_diode_w*bridge_diode_l} perim={2*(bridge_diode_w+bridge_diode_l)}
xcp   0     vp    sky130_fd_pr__diode_pw2nd_05v5 area={clamp_diode_w*clamp_diode_l} perim={2*(clamp_diode_w+clamp_diode_l)}
xdn   0     vn    sky130_fd_pr__diode_pw2nd_05v5 area={bridge_diode_w*bridge_diode_l} perim={2*(bridge_diode_w+bridge_diode_l)}
ip    vp    0     dc 40u
in    vn    0     dc 40u

* ---------------------------------------------------------------------------
* Falling bridge current, as at the end of conduction
* ---------------------------------------------------------------------------

.options gmin=1e-12

.control
dc ip 40u 2u -0.1u
meas dc trip_p when v(cp)=1.65 fall=1
let zc_trip_vp_ua = trip_p * 1e6
echo "zc_trip_vp_ua = $&zc_trip_vp_ua"

dc in 40u 2u -0.1u
meas dc trip_n when v(cn)=1.65 fall=1
let zc_trip_vn_ua = trip_n * 1e6
echo "zc_trip_vn_ua = $&zc_trip_vn_ua"

* replica and comparator supply, both terminals conducting and both idle
* At a trip point itself a reader sits on its threshold and conducts
* through, so the supply is read where both readers have settled.
alter ip dc = 40u
alter in dc = 40u
op
let conducting = -i(vdd) * 1e9
set conducting = "$&conducting"
alter ip dc = 0
alter in dc = 0
op
let idle = -i(vdd) * 1e9
let supply_na = max($conducting, idle)
echo "zc_supply_conducting_na = $conducting"
echo "zc_supply_idle_na = $&idle"
echo "zc_supply_na = $&supply_na"
.endc

.end
