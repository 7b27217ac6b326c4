reader rising threshold bench
* ---------------------------------------------------------------------------
* reader_trip.sp  Input voltage at which the reader fires
* ---------------------------------------------------------------------------

.param vdd    = 3.3
.param settle = 20u
.param slope  = 0.01e6

* supply and bias
vdd   vdd   0     {vdd}
xbias vdd   0     vbn vbp bias_ref

* reader on a slow rising ramp
* 0.01 V/us lies between the two timer ramps, as a faster ramp fires later
vin   in    0     pwl(0 0 {settle} 0 {settle + vdd/slope} {vdd})
xread in    out   vdd 0 vbn vbp reader

* ---------------------------------------------------------------------------
* Ramp from VSS to VDD
* ---------------------------------------------------------------------------

.options gmin=1e-12 method=gear reltol=1e-4
.tran 0.05u {settle + vdd/slope + 5u} 0 0.05u

.meas tran reader_trip_v find v(in) when v(out)={vdd/2} fall=1 td={settle}

.end
