* ---------------------------------------------------------------------------
* restart_stub_armed.spice  The restart stub with its VN side armed
* ---------------------------------------------------------------------------

* As restart_stub.spice, with the arm latch of VN set from .param arm_at
* (10.0 ms unless a test writes another), before the first comparator
* pulse at 10.3 ms, so the bench stops there and goes on a millisecond at
* a time. The timer expires at 4.0 ms and its pulse starts 0.5 us later.
* The second kick is requested at 8.0 ms and held, as behind ov_detect, until its pulse
* at 8.2 ms. The first comparator pulses start at 10.3 ms (2.06 periods)
* and 12.8 ms, and a third kick at 16.8 ms starts its pulse 0.5 us later.
* Each kick falls 0.3 us after its pulse has risen. Pulses are 15 us wide
* with 100 ns edges. The ramp climbs to 1.2 V before every kick and rests
* at 0 V after the last one. Nothing loads Cp, so VP - VN keeps the
* open-circuit steady state of the preset.
.subckt biasflip VP VN LX VRECT VDD VSS EN
vlatch P VSS pwl(0 0 4.0005m 0 4.0006m 3.3 4.0155m 3.3 4.0156m 0
+ 8.2m 0 8.2001m 3.3 8.215m 3.3 8.2151m 0
+ 10.3m 0 10.3001m 3.3 10.315m 3.3 10.3151m 0
+ 12.8m 0 12.8001m 3.3 12.815m 3.3 12.8151m 0
+ 16.8005m 0 16.8006m 3.3 16.8155m 3.3 16.8156m 0)
vkick KICK VSS pwl(0 0 4.0m 0 4.0001m 3.3 4.0008m 3.3 4.0009m 0
+ 8.0m 0 8.0001m 3.3 8.2003m 3.3 8.2004m 0
+ 16.8m 0 16.8001m 3.3 16.8008m 3.3 16.8009m 0)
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

* arm latches of flip_pulse, VN's set at arm_at
.param arm_at = 10.0m
.subckt arm_stub VSS
van an VSS pwl(0 0 {arm_at} 0 {arm_at + 0.1u} 3.3)
rap ap VSS 1g
.ends
