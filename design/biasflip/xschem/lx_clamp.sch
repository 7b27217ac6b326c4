v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lx_clamp: D1 clamps LX to one diode drop below VSS, D2 to one above VRECT.} -420 -400 0 0 0.3 0.3 {}
T {D2 sits in an isolated p-well inside its own deep n-well, both wells on LX,} -420 -370 0 0 0.3 0.3 {}
T {so the vertical PNP to the substrate is shorted. Sizes from params.tcl.} -420 -340 0 0 0.3 0.3 {}
N 0 -30 0 -170 {lab=LX}
N 0 -230 0 -260 {lab=VRECT}
N 0 30 0 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pw2nd_05v5
area="tcleval([expr $clamp_diode_w*$clamp_diode_l])"
perim="tcleval([expr 2*($clamp_diode_w+$clamp_diode_l)])"
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 0 -200 0 0 {name=D2
model=diode_pw2nd_05v5
area="tcleval([expr $clamp_diode_w*$clamp_diode_l])"
perim="tcleval([expr 2*($clamp_diode_w+$clamp_diode_l)])"
spiceprefix=X
}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=LX}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VRECT}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 lab=LX}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l2 lab=VRECT}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 lab=VSS}
