* ---------------------------------------------------------------------------
* flip_stub_ring.spice  Known LX steps after each opening
* ---------------------------------------------------------------------------

* The pulses of flip_stub.spice, with V(LX) - V(VP) driven to a bump of
* 1 us after each gate fall (at 0.85 VDD, 15 ns after the pulse starts to
* fall): 20 mV at 4 us, before the 5 us from which the ring is judged,
* 8 mV at 7 us, -15 mV at 30 us, 40 mV at 125 us, past the 100 us that are
* judged, and 12 mV at 20 us. The largest judged is therefore 15 mV.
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
vring LX VP pwl(0 0 5.5185m 0 5.519m 20m 5.5195m 0 5.5215m 0 5.522m 8m 5.5225m 0
+ 6.0445m 0 6.045m -15m 6.0455m 0 10.6395m 0 10.64m 40m 10.6405m 0 13.0345m 0 13.035m 12m 13.0355m 0)
* net that the benches' operating point guess names
xrestart VSS guess_timer
.ends

* the timer threshold net of the guesses
.subckt guess_timer VSS
rvtr vtr VSS 1g
.ends
