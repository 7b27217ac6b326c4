* ---------------------------------------------------------------------------
* flip_stub.spice  Known gate pulses and flips for the flip bench's counters
* ---------------------------------------------------------------------------

* Pulses of 15 us on the gate and the pulse latch, counted in the windows
* centred on the zero crossings: two in the window of 2.5 ms, which only
* the fault form counts, two in that of 5 ms, none in that of 7.5 ms and one
* in each of those of 10 ms and 12.5 ms. The gate dips by 0.25 V in the
* middle of the third. Across them VP - VN goes from +2 V to -1.5 V, +1.2 V,
* -0.6 V and +0.54 V, so gamma is 0.75 and 0.5 with VN rising and 0.8 and
* 0.9 with VN falling.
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
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
