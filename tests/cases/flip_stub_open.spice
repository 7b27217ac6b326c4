* ---------------------------------------------------------------------------
* flip_stub_open.spice  A gate pulse still high at the end of the run
* ---------------------------------------------------------------------------

* Over two periods: one pulse of 15 us at 5.5 ms, in the window of 5 ms,
* that flips VP - VN from +2 V to -1.5 V, and one that rises at 8.7 ms, in
* the window of 7.5 ms, and is still high at 10 ms.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0 8.7m 0 8.7001m 3.3 10m 3.3)
vlatch P VSS pwl(0 0 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0 8.7m 0 8.7001m 3.3 10m 3.3)
vlow VLOW VSS 0
vflip VP VN pwl(0 2 5.5001m 2 5.515m -1.5)
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
