* ---------------------------------------------------------------------------
* bridge.spice  Four-diode bridge for the stand-in tests
* ---------------------------------------------------------------------------

.subckt bridge VP VN VRECT VSS
D1 VSS VP    sky130_fd_pr__diode_pw2nd_05v5 area=400 pj=80
D2 VSS VN    sky130_fd_pr__diode_pw2nd_05v5 area=400 pj=80
D3 VP  VRECT sky130_fd_pr__diode_pw2nd_05v5 area=400 pj=80
D4 VN  VRECT sky130_fd_pr__diode_pw2nd_05v5 area=400 pj=80
.ends
