* ---------------------------------------------------------------------------
* restart_stub_no_kick.spice  Restart stub that lacks the kick net
* ---------------------------------------------------------------------------

* restart_stub.spice with its kick source removed. The bench reads
* v(xdut.kick), which does not exist, and the run must fail.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vlatch P VSS pwl(0 0 4.0005m 0 4.0006m 3.3 4.0155m 3.3 4.0156m 0
+ 8.2m 0 8.2001m 3.3 8.215m 3.3 8.2151m 0
+ 10.3m 0 10.3001m 3.3 10.315m 3.3 10.3151m 0
+ 12.8m 0 12.8001m 3.3 12.815m 3.3 12.8151m 0
+ 16.8005m 0 16.8006m 3.3 16.8155m 3.3 16.8156m 0)
vov OV VSS 0
xrestart VSS timer_stub
rtie VN VSS 1k
* nets that the benches' operating point guesses name
rvbn VBN VSS 1g
rvbp VBP VSS 1g
renb ENB VSS 1g
rov OV VSS 1g
xov VSS guess_ov
xpulse VSS arm_stub
.ends

.subckt timer_stub VSS
* the timer threshold net of the guesses
rvtr vtr VSS 1g
vdrive drive VSS pwl(0 0 4.0m 1.2 4.0005m 1.2 4.0006m 0 8.0m 1.2 8.2m 1.2 8.2001m 0
+ 10.3m 0.63 10.3001m 0 12.8m 0.75 12.8001m 0 16.8m 1.2 16.8005m 1.2 16.8006m 0)
rramp drive ramp 1k
cramp ramp VSS 1n
.ends

* the ov_detect comparator net of the guesses
.subckt guess_ov VSS
rcmp cmp VSS 1g
.ends

* arm latches of flip_pulse, which the bench's stops read, never set
.subckt arm_stub VSS
ran an VSS 1g
rap ap VSS 1g
.ends
