* ---------------------------------------------------------------------------
* power_stub.spice  Known VRECT powers for the power bench's search
* ---------------------------------------------------------------------------

* The block draws 0.1 uA from VDD through 33 MOhm and drives into VRECT the
* current of a power that depends on VRECT, Voc, EN and VDD:
*   EN high, Voc 3 V: 100 - 25 (V - 2)^2 uW, best at 2.0 V, 100 uW, peak
*   between the points 1.3 and 2.3 V;
*   EN high, Voc 2 V: 100 - 10 (V - 4)^2 uW, rising, best at the last
*   point 3.3 V, 95.1 uW, where a parabola would reach past it to 4 V;
*   EN low, VDD at 3.3 V: 20 - 50 (V - 0.8)^2 uW, best at 0.8 V, 20 uW;
*   VDD at 0 V: 18 - 50 (V - 1.0)^2 uW, best at 1.0 V, 18 uW.
* Its gate rises every 2.5 ms. With VRECT at 0 V, where the bench holds the
* idle block, it takes the current of 0.1 V. The bridge alone gives
*   Voc 3 V: 10 - 10 (V - 0.3)^2 uW, falling, best at the first point
*   0.5 V, 9.6 uW, where a parabola would reach past it to 0.3 V;
*   Voc 2 V: 4 - 100 (V - 0.35)^2 uW, best at 0.35 V, 4 uW.
.subckt biasflip VP VN LX VRECT VDD VSS EN
rvdd  VDD VSS 33meg
bout  VSS VRECT i = 1e-6 / max(v(VRECT), 0.1) * (v(EN) > 1.65 ?
+ ({voc} > 2.5 ? 100 - 25 * (v(VRECT) - 2) * (v(VRECT) - 2) : 100 - 10 * (v(VRECT) - 4) * (v(VRECT) - 4)) :
+ (v(VDD) > 1.65 ? 20 - 50 * (v(VRECT) - 0.8) * (v(VRECT) - 0.8) : 18 - 50 * (v(VRECT) - 1) * (v(VRECT) - 1)))
vgate G VSS pulse(0 3.3 0.1m 1u 1u 15u 2.5m)
rterm VP VN 1k
rtie  VN VSS 1k
rlx   LX VN 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends

.subckt bridge VP VN VRECT VSS
bout  VSS VRECT i = 1e-6 / v(VRECT) * ({voc} > 2.5 ? 10 - 10 * (v(VRECT) - 0.3) * (v(VRECT) - 0.3) :
+ 4 - 100 * (v(VRECT) - 0.35) * (v(VRECT) - 0.35))
rterm VP VN 1k
rtie  VN VSS 1k
.ends
