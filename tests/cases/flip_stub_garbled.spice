* ---------------------------------------------------------------------------
* flip_stub_garbled.spice  A stub whose gate source does not parse
* ---------------------------------------------------------------------------

* The gate PWL gives a word where a voltage belongs. ngspice 45 runs a PWL
* cut short after a time without a warning, so a value is garbled instead.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 5.5m 0 5.5001m high 5.515m 3.3 5.5151m 0)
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
