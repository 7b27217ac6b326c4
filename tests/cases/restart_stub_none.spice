* ---------------------------------------------------------------------------
* restart_stub_none.spice  Kicks every 5 ms and no comparator pulse
* ---------------------------------------------------------------------------

* The timer expires at 5, 10, 15, 20 and 25 ms, and each pulse starts 0.5 us
* after its request, so the bench finds no comparator flip in six periods.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vlatch P VSS pwl(0 0 5.0005m 0 5.0006m 3.3 5.0155m 3.3 5.0156m 0
+ 10.0005m 0 10.0006m 3.3 10.0155m 3.3 10.0156m 0
+ 15.0005m 0 15.0006m 3.3 15.0155m 3.3 15.0156m 0
+ 20.0005m 0 20.0006m 3.3 20.0155m 3.3 20.0156m 0
+ 25.0005m 0 25.0006m 3.3 25.0155m 3.3 25.0156m 0)
vkick KICK VSS pwl(0 0 5.0m 0 5.0001m 3.3 5.0008m 3.3 5.0009m 0
+ 10.0m 0 10.0001m 3.3 10.0008m 3.3 10.0009m 0
+ 15.0m 0 15.0001m 3.3 15.0008m 3.3 15.0009m 0
+ 20.0m 0 20.0001m 3.3 20.0008m 3.3 20.0009m 0
+ 25.0m 0 25.0001m 3.3 25.0008m 3.3 25.0009m 0)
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
vdrive drive VSS pwl(0 0 5.0m 1.2 5.0005m 1.2 5.0006m 0 10.0m 1.2 10.0005m 1.2 10.0006m 0
+ 15.0m 1.2 15.0005m 1.2 15.0006m 0 20.0m 1.2 20.0005m 1.2 20.0006m 0
+ 25.0m 1.2 25.0005m 1.2 25.0006m 0 30.0m 1.2)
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
