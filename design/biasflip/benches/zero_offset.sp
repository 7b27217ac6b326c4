zero-current comparator offset bench
* ---------------------------------------------------------------------------
* zero_offset.sp  Offset of the zero-current comparator on each side
* ---------------------------------------------------------------------------

.param vdd        = 3.3
.param low_level  = 0.2
.param high_level = 3.0

* supply, bias and a running pulse
vdd    vdd 0  {vdd}
xbias  vdd 0  vbn vbp bias_ref
vpulse p   0  {vdd}
vpulsb pb  0  0

* swept V(LX) - V(VN), shared by both cells
vdiff  diff 0 0

* During a pulse SELB is VN inverted by MSA to MSD, with no hold, so the
* side follows VN's level and a DC sweep selects it as the block does.
* VLOW follows the lower terminal, as the body selector sets the p-well.

* low side, the end of a flip with VN falling
vnlow  vn_low    0      {low_level}
elxlow lx_low    vn_low diff 0 1
bvlow  vlow_low  0      v=min(v(lx_low), v(vn_low))
xlow   vn_low lx_low p pb vlow_low z_low vdd 0 vbn vbp zero_current

* high side, the end of a flip with VN rising
vnhigh vn_high   0       {high_level}
elxhi  lx_high   vn_high diff 0 1
bvhigh vlow_high 0       v=min(v(lx_high), v(vn_high))
xhigh  vn_high lx_high p pb vlow_high z_high vdd 0 vbn vbp zero_current

.options gmin=1e-12

.control

* low-side diode at zero difference
* Both bodies of the N fold sit on VSS, so the difference acts on the
* sources and the fold's gain is the source transconductance gm + gmbs.
op
let mnr_id     = @m.xlow.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let mnr_gm_id  = @m.xlow.xmnr.msky130_fd_pr__nfet_g5v0d10v5[gm] / mnr_id
let mnr_gms_id = mnr_gm_id + @m.xlow.xmnr.msky130_fd_pr__nfet_g5v0d10v5[gmbs] / mnr_id
let mnr_na     = mnr_id * 1e9
echo "zero_mnr_na = $&mnr_na"
echo "zero_mnr_gm_id = $&mnr_gm_id"
echo "zero_mnr_gms_id = $&mnr_gms_id"

* offset sweep
* An offset is V(LX) - V(VN) where Z crosses VDD/2. Z is high below it.
* A positive offset reports the zero while current still flows from LX to
* VN, a negative one after it has reversed.
* Z swings rail to rail within one 2 mV step, so an offset reads as the
* middle of that step, within 1 mV.
dc vdiff -60m 60m 2m
meas dc low_trip  when v(z_low)=1.65  cross=1
meas dc high_trip when v(z_high)=1.65 cross=1
meas dc low_below  find v(z_low)  at=-60m
meas dc low_above  find v(z_low)  at=60m
meas dc high_below find v(z_high) at=-60m
meas dc high_above find v(z_high) at=60m
let low_mv  = low_trip * 1e3
let high_mv = high_trip * 1e3
echo "zero_offset_low_mv = $&low_mv"
echo "zero_offset_high_mv = $&high_mv"
echo "zero_low_z_below_v = $&low_below"
echo "zero_low_z_above_v = $&low_above"
echo "zero_high_z_below_v = $&high_below"
echo "zero_high_z_above_v = $&high_above"
.endc

.end
