* ---------------------------------------------------------------------------
* flip_stub_tail.spice  A gate pulse open at the end, after the last window
* ---------------------------------------------------------------------------

* Over two periods: pulses of 15 us at 5.5 ms and 8.0 ms, in the windows of
* 5 ms and 7.5 ms, that flip VP - VN from +2 V to -1.5 V and on to +1.2 V,
* and one that rises at 9.99 ms, after the last window closes at 8.75 ms,
* and is still high at 10 ms.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0
+ 8.0m 0 8.0001m 3.3 8.015m 3.3 8.0151m 0 9.99m 0 9.9901m 3.3 10m 3.3)
vlatch P VSS pwl(0 0 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0
+ 8.0m 0 8.0001m 3.3 8.015m 3.3 8.0151m 0 9.99m 0 9.9901m 3.3 10m 3.3)
vlow VLOW VSS 0
vflip VP VN pwl(0 2 5.5001m 2 5.515m -1.5 8.0001m -1.5 8.015m 1.2)
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
