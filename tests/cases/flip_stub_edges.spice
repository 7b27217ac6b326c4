* ---------------------------------------------------------------------------
* flip_stub_edges.spice  Gate pulses 1 us either side of each window edge
* ---------------------------------------------------------------------------

* Over three periods the windows of the zero crossings at 5, 7.5, 10 and
* 12.5 ms open at 3.75 ms and close at 13.75 ms, 2.5 ms apart. A pulse rises
* 1 us before and 1 us after every edge, so each window holds two. The
* pulses inside are 0.5 us wide, and the two outside, at 3.749 ms and
* 13.751 ms, are 1.5 us wide.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vgate G VSS pwl(0 0 3.749m 0 3.7491m 3.3 3.7505m 3.3 3.7506m 0
+ 3.751m 0 3.7511m 3.3 3.7515m 3.3 3.7516m 0
+ 6.249m 0 6.2491m 3.3 6.2495m 3.3 6.2496m 0
+ 6.251m 0 6.2511m 3.3 6.2515m 3.3 6.2516m 0
+ 8.749m 0 8.7491m 3.3 8.7495m 3.3 8.7496m 0
+ 8.751m 0 8.7511m 3.3 8.7515m 3.3 8.7516m 0
+ 11.249m 0 11.2491m 3.3 11.2495m 3.3 11.2496m 0
+ 11.251m 0 11.2511m 3.3 11.2515m 3.3 11.2516m 0
+ 13.749m 0 13.7491m 3.3 13.7495m 3.3 13.7496m 0
+ 13.751m 0 13.7511m 3.3 13.7525m 3.3 13.7526m 0)
vlatch P VSS pwl(0 0 3.749m 0 3.7491m 3.3 3.7505m 3.3 3.7506m 0
+ 3.751m 0 3.7511m 3.3 3.7515m 3.3 3.7516m 0
+ 6.249m 0 6.2491m 3.3 6.2495m 3.3 6.2496m 0
+ 6.251m 0 6.2511m 3.3 6.2515m 3.3 6.2516m 0
+ 8.749m 0 8.7491m 3.3 8.7495m 3.3 8.7496m 0
+ 8.751m 0 8.7511m 3.3 8.7515m 3.3 8.7516m 0
+ 11.249m 0 11.2491m 3.3 11.2495m 3.3 11.2496m 0
+ 11.251m 0 11.2511m 3.3 11.2515m 3.3 11.2516m 0
+ 13.749m 0 13.7491m 3.3 13.7495m 3.3 13.7496m 0
+ 13.751m 0 13.7511m 3.3 13.7525m 3.3 13.7526m 0)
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
