* ---------------------------------------------------------------------------
* zero_stub.spice  A zero-current stub with known offsets
* ---------------------------------------------------------------------------

* Z falls through VDD/2 at V(LX) - V(VN) = +11 mV with VN below VDD/2 and
* at -7 mV above it. The 2 mV steps of the bench straddle each trip
* evenly, so the tanh edge is read back exactly.
.subckt zero_current VN LX P PB VLOW Z VDD VSS VBN VBP
bz   Z  VSS v='v(VDD,VSS) / 2 * (1 - tanh((v(LX,VN) - (v(VN,VSS) < 1.65 ? 0.011 : -0.007)) / 0.001))'
* diode whose operating point the bench reads
xmnr GZ GZ LX VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4
rgz  VDD GZ 10meg
.ends
