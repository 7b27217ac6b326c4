* ---------------------------------------------------------------------------
* power_stub_garbled.spice  Power stub with a garbled source line
* ---------------------------------------------------------------------------

* power_stub.spice with the bridge's power expression cut off mid-line;
* the run must fail.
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
+ 4 - 100 * (v(VRECT) - 0.35) * (v(VRECT) -
rterm VP VN 1k
rtie  VN VSS 1k
.ends
