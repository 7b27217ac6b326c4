pw2nd diode ramped slowly through 0.1 V forward
* ---------------------------------------------------------------------------
* pw2nd_ramp.sp  One bridge diode across its sidewall knee
* ---------------------------------------------------------------------------

* One 20 um x 20 um diode of the bridge, driven through 1 kOhm from 0 V to
* 0.2 V forward in 1 ms. The run stops with "Timestep too small" at 0.5 ms,
* where the forward bias passes 0.1 V, on the kit's ngspice library.
.param perim = 80

xdiode 0 anode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim={perim}
rfeed  anode feed 1k
vfeed  feed  0    pwl(0 0 1m -0.2)

.tran 0.1u 1m

.meas tran forward_mv   param='0.2*1e3'
.meas tran current_na   find par('abs(i(vfeed))*1e9') at=0.9m

.end
