* ---------------------------------------------------------------------------
* power_stub_edge.spice  Power stub block with a fast edge at 4.4458 ms
* ---------------------------------------------------------------------------

* The block of power_stub.spice, without its bridge, and with one fast
* edge. Beside the drawn bridge cell the edge stopped the bench when both
* shared a transient, with "Timestep too small" on vbrg#branch at 4.4458 ms
* at tt, tt_cold and ff_cold, as the drawn block did at tt_cold and
* ff_cold.
.subckt biasflip VP VN LX VRECT VDD VSS EN
rvdd  VDD VSS 33meg
bout  VSS VRECT i = 1e-6 / max(v(VRECT), 0.1) * (v(EN) > 1.65 ?
+ ({voc} > 2.5 ? 100 - 25 * (v(VRECT) - 2) * (v(VRECT) - 2) : 100 - 10 * (v(VRECT) - 4) * (v(VRECT) - 4)) :
+ (v(VDD) > 1.65 ? 20 - 50 * (v(VRECT) - 0.8) * (v(VRECT) - 0.8) : 18 - 50 * (v(VRECT) - 1) * (v(VRECT) - 1)))
vgate G VSS pulse(0 3.3 0.1m 1u 1u 15u 2.5m)
rterm VP VN 1k
rtie  VN VSS 1k
rlx   LX VN 1k
* fast edge
* A step of VDD at 4.4458 ms into 10 pF through 10 Ohm, clamped by a
* diode, takes the step down to picoseconds, as a kick of the drawn block
* does when it starts a flip from rest. The step source sets no
* breakpoint, and it is off while the block's VDD is.
bedge kick VSS v = 'v(VDD) * (time > 4.4458m ? 1 : 0)'
redge kick knode 10
cedge knode VSS 10p
dedge knode VSS edge_diode
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends

.model edge_diode d is=1e-14 cjo=1p
