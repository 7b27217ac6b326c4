* ---------------------------------------------------------------------------
* vrect_bound_stub_short.spice  Bound stub whose transient stops at 2 ms
* ---------------------------------------------------------------------------

* The stub of vrect_bound_stub.spice with one more source on a node of its
* own, whose current grows without bound from 2 ms on, so the transient
* stops there, long after the hold switch's release.

* Pulses of 15 us start at 2.5, 5.0, 7.5 and 10.0 ms, each with 2 mA into
* VRECT for 25 us (50 nC, 50 mV on the 1 uF store), so VRECT climbs from
* 3.2 V to 3.4 V. OV is high from 12.0 ms to 17.0 ms. From 20 ms to 30 ms
* the stub draws 10 uA (100 nC), which takes VRECT back to 3.3 V.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vlatch P VSS pwl(0 0 2.5m 0 2.5001m 3.3 2.515m 3.3 2.5151m 0
+ 5.0m 0 5.0001m 3.3 5.015m 3.3 5.0151m 0
+ 7.5m 0 7.5001m 3.3 7.515m 3.3 7.5151m 0
+ 10.0m 0 10.0001m 3.3 10.015m 3.3 10.0151m 0)
icharge VSS VRECT pwl(0 0 2.5m 0 2.5001m 2m 2.525m 2m 2.5251m 0
+ 5.0m 0 5.0001m 2m 5.025m 2m 5.0251m 0
+ 7.5m 0 7.5001m 2m 7.525m 2m 7.5251m 0
+ 10.0m 0 10.0001m 2m 10.025m 2m 10.0251m 0
+ 20.0m 0 20.001m -10u 30.0m -10u 30.001m 0)
vov OV VSS pwl(0 0 12.0m 0 12.0001m 3.3 17.0m 3.3 17.0001m 0)
vkick KICK VSS 0
rblow blow VSS 1k
bstop VSS blow i = 'time > 2m ? 1e-3 * exp(1e3 * v(blow)) : 0'
rtie VN VSS 1k
* nets that the benches' operating point guesses name
rvbn VBN VSS 1g
rvbp VBP VSS 1g
renb ENB VSS 1g
rov OV VSS 1g
xov VSS guess_ov
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends

* the ov_detect comparator net of the guesses
.subckt guess_ov VSS
rcmp cmp VSS 1g
.ends
