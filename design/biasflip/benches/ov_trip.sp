ov_detect trip and release on a slow VRECT sweep
* ---------------------------------------------------------------------------
* ov_trip.sp  Trip, release and supply of ov_detect alone
* ---------------------------------------------------------------------------

.param vdd = 3.3

* supplies, bias_ref on a source of its own
vdd   vdd   0     {vdd}
vbias vdb   0     {vdd}
vrect vrect 0     pwl(0 {vdd} 10m {vdd+0.2} 20m {vdd})

xbias vdb 0 vbn vbp bias_ref
xov   vrect ov vdd 0 vbn vbp ov_detect

.options gmin=1e-10 reltol=1e-3 method=gear srcsteps=0 itl1=30000
.tran 2u 20m 0 10u

.control
run

* sweep of 20 mV/ms up and down
meas tran trip find v(vrect) when v(ov)=1.65 rise=1
meas tran release find v(vrect) when v(ov)=1.65 fall=1
meas tran drawn avg i(vdd) from=0.5m to=2m
meas tran blocked avg i(vdd) from=9.5m to=10.5m

let trip_mv = (trip - v(vdd)[0]) * 1e3
let release_mv = (release - v(vdd)[0]) * 1e3
let hysteresis_mv = trip_mv - release_mv
let supply_na = -drawn * 1e9
let supply_blocked_na = -blocked * 1e9
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_na = $&supply_na"
echo "supply_blocked_na = $&supply_blocked_na"
.endc

.end
