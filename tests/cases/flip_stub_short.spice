* ---------------------------------------------------------------------------
* flip_stub_short.spice  Flip stub whose transient stops at 9 ms
* ---------------------------------------------------------------------------

* The stub of flip_stub.spice with one more source on a node of its own,
* whose current grows without bound from 9 ms on, so the transient stops
* there, short of the 15 ms of the bench and with no pulse guard. The
* bench counts its windows up to where the run ended, so such a run must
* fail on ngspice's own exit code rather than read as clean.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0
+ 3.5m 0 3.5001m 3.3 3.515m 3.3 3.5151m 0
+ 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0
+ 6.0m 0 6.0001m 3.3 6.015m 3.3 6.0151m 0
+ 10.5m 0 10.5001m 3.3 10.507m 3.3 10.5075m 3.05 10.508m 3.3 10.515m 3.3 10.5151m 0
+ 13.0m 0 13.0001m 3.3 13.015m 3.3 13.0151m 0)
vlatch P VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0
+ 3.5m 0 3.5001m 3.3 3.515m 3.3 3.5151m 0
+ 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0
+ 6.0m 0 6.0001m 3.3 6.015m 3.3 6.0151m 0
+ 10.5m 0 10.5001m 3.3 10.515m 3.3 10.5151m 0
+ 13.0m 0 13.0001m 3.3 13.015m 3.3 13.0151m 0)
vlow VLOW VSS 0
vflip VP VN pwl(0 2 5.5001m 2 5.515m -1.5 6.0001m -1.5 6.015m 1.2 10.5001m 1.2 10.515m -0.6
+ 13.0001m -0.6 13.015m 0.54)
vcommon VN VSS 0
rload LX VSS 1k
rblow blow VSS 1k
bstop VSS blow i = 'time > 9m ? 1e-3 * exp(1e3 * v(blow)) : 0'
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
