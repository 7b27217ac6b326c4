* ---------------------------------------------------------------------------
* flip_stub_refire.spice  Gate pulses that follow each other without end
* ---------------------------------------------------------------------------

* From 3.005 ms the gate and the pulse latch are high for 15 us in every
* 30 us, as a block without blanking fires again at once, with no rise on
* a window's edge. VP - VN stays at 2 V.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pulse(0 3.3 3.005m 0.1u 0.1u 15u 30u)
vlatch P VSS pulse(0 3.3 3.005m 0.1u 0.1u 15u 30u)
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
