* ---------------------------------------------------------------------------
* flip_stub_crossing.spice  Gate pulses just before and across a zero crossing
* ---------------------------------------------------------------------------

* Over two periods: a pulse of 15 us at 4.92 ms, 80 us before the zero
* crossing at 5 ms, and two of 0.5 us at 7.499 ms and 7.501 ms, 1 us either
* side of the crossing at 7.5 ms.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 4.92m 0 4.9201m 3.3 4.935m 3.3 4.9351m 0
+ 7.499m 0 7.4991m 3.3 7.4995m 3.3 7.4996m 0 7.501m 0 7.5011m 3.3 7.5015m 3.3 7.5016m 0)
vlatch P VSS pwl(0 0 4.92m 0 4.9201m 3.3 4.935m 3.3 4.9351m 0
+ 7.499m 0 7.4991m 3.3 7.4995m 3.3 7.4996m 0 7.501m 0 7.5011m 3.3 7.5015m 3.3 7.5016m 0)
vlow VLOW VSS 0
vflip VP VN 2
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
