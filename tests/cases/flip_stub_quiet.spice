* ---------------------------------------------------------------------------
* flip_stub_quiet.spice  A stub whose gate never rises
* ---------------------------------------------------------------------------

* The gate and the pulse latch stay low, and VP - VN stays at +2 V.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS 0
vlatch P VSS 0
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
