* ---------------------------------------------------------------------------
* restart_stub_singular.spice  Restart stub with no operating point
* ---------------------------------------------------------------------------

* Two sources of different value on one net leave no operating point, so
* every transient of the restart bench stops at its start.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vone  clash VSS 1
vtwo  clash VSS 2
vlatch P VSS 0
vkick KICK VSS 0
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
rramp ramp VSS 1k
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
