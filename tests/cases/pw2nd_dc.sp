pw2nd forward current at three biases
* ---------------------------------------------------------------------------
* pw2nd_dc.sp  One bridge diode in forward DC
* ---------------------------------------------------------------------------

xdiode 0 cathode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
vbias  cathode 0 0

.dc vbias -0.2 -0.7 -0.05

.meas dc forward_300_na find par('abs(i(vbias))*1e9') at=-0.3
.meas dc forward_500_na find par('abs(i(vbias))*1e9') at=-0.5
.meas dc forward_700_na find par('abs(i(vbias))*1e9') at=-0.7

.end
