* ---------------------------------------------------------------------------
* flip_stub_once.spice  One flip, then no pulse, as without blanking
* ---------------------------------------------------------------------------

* A pulse of 15 us at 3.0 ms, in the window of 2.5 ms, flips VP - VN from
* +2 V to -1.5 V. No pulse follows in the windows of 5 ms and 7.5 ms.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0)
vlatch P VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0)
vlow VLOW VSS 0
vflip VP VN pwl(0 2 3.0001m 2 3.015m -1.5)
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
