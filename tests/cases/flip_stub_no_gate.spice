* ---------------------------------------------------------------------------
* flip_stub_no_gate.spice  A stub that lacks the gate node
* ---------------------------------------------------------------------------

* The pulse latch and the flips are there, but no G node, so the flip bench
* has no gate to count.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vlatch P VSS pwl(0 0 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0)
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
