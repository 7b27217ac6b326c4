* ---------------------------------------------------------------------------
* flip_stub_lag.spice  Known peaks of VP - VN before each gate pulse
* ---------------------------------------------------------------------------

* Pulses of 15 us at 2.9 ms, 0.4 ms after the zero crossing at 2.5 ms, and
* at 6.5 ms, 1 ms before the crossing at 7.5 ms. From the opening of each
* window to the rise of its pulse VP - VN peaks at 3.9 V and 3.0 V. Larger
* values lie just outside those spans: 9 V before 1.2 ms, -8 V at 3.05 ms,
* -9 V at 6.1 ms, -3.5 V at the end of the second pulse and 8 V at 6.65 ms.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 2.9m 0 2.9001m 3.3 2.915m 3.3 2.9151m 0
+ 6.5m 0 6.5001m 3.3 6.515m 3.3 6.5151m 0)
vlatch P VSS pwl(0 0 2.9m 0 2.9001m 3.3 2.915m 3.3 2.9151m 0
+ 6.5m 0 6.5001m 3.3 6.515m 3.3 6.5151m 0)
vlow VLOW VSS 0
vflip VP VN pwl(0 9 1.1m 9 1.2m 3.9 2.9001m 3.9 2.915m -3.2 3.0m -3.2 3.05m -8 3.1m -3.0
+ 6.0m -3.0 6.1m -9 6.2m 3.0 6.5001m 3.0 6.515m -3.5 6.6m -3.5 6.65m 8 6.7m -3.5)
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
