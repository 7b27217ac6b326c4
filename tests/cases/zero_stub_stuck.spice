* ---------------------------------------------------------------------------
* zero_stub_stuck.spice  A zero-current stub whose Z never changes
* ---------------------------------------------------------------------------

.subckt zero_current VN LX P PB VLOW Z VDD VSS VBN VBP
rz   Z  VDD 1k
* diode whose operating point the bench reads
xmnr GZ GZ LX VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4
rgz  VDD GZ 10meg
.ends
