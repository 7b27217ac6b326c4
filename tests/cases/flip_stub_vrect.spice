* ---------------------------------------------------------------------------
* flip_stub_vrect.spice  Known currents into VRECT at each gate pulse
* ---------------------------------------------------------------------------

* Pulses of 15 us at 3.0 ms, 5.5 ms and 8.0 ms, in the windows of 2.5 ms,
* 5 ms and 7.5 ms. The stub drives -4 uA, +6 uA and -2 uA into VRECT from
* 10 us before each rise to 5 us after it, and +20 uA at every other time.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0
+ 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0 8.0m 0 8.0001m 3.3 8.015m 3.3 8.0151m 0)
vlatch P VSS pwl(0 0 3.0m 0 3.0001m 3.3 3.015m 3.3 3.0151m 0
+ 5.5m 0 5.5001m 3.3 5.515m 3.3 5.5151m 0 8.0m 0 8.0001m 3.3 8.015m 3.3 8.0151m 0)
ivrect VSS VRECT pwl(0 20u 2.99m 20u 2.9901m -4u 3.005m -4u 3.0051m 20u
+ 5.49m 20u 5.4901m 6u 5.505m 6u 5.5051m 20u 7.99m 20u 7.9901m -2u 8.005m -2u 8.0051m 20u)
vlow VLOW VSS 0
vflip VP VN pwl(0 2 3.0001m 2 3.015m -1.5 5.5001m -1.5 5.515m 1.2 8.0001m 1.2 8.015m -0.9)
vcommon VN VSS 0
rload LX VSS 1k
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
