v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge: four pw2nd diodes. Upper pair each in an isolated p-well inside its own deep n-well,} -420 -400 0 0 0.3 0.3 {}
T {both wells on the diode's anode (VP or VN), so the vertical PNP to the substrate is shorted.} -420 -370 0 0 0.3 0.3 {}
T {Sizes from params.tcl: bridge_diode_w x bridge_diode_l um.} -420 -340 0 0 0.3 0.3 {}
N 0 -30 0 -170 {lab=VP}
N 200 -30 200 -170 {lab=VN}
N 0 -230 0 -260 {lab=VRECT}
N 200 -230 200 -260 {lab=VRECT}
N 0 -260 200 -260 {lab=VRECT}
N 0 30 0 60 {lab=VSS}
N 200 30 200 60 {lab=VSS}
N 0 60 200 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pw2nd_05v5
area="tcleval([expr $bridge_diode_w*$bridge_diode_l])"
perim="tcleval([expr 2*($bridge_diode_w+$bridge_diode_l)])"
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D2
model=diode_pw2nd_05v5
area="tcleval([expr $bridge_diode_w*$bridge_diode_l])"
perim="tcleval([expr 2*($bridge_diode_w+$bridge_diode_l)])"
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 0 -200 0 0 {name=D3
model=diode_pw2nd_05v5
area="tcleval([expr $bridge_diode_w*$bridge_diode_l])"
perim="tcleval([expr 2*($bridge_diode_w+$bridge_diode_l)])"
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 200 -200 0 0 {name=D4
model=diode_pw2nd_05v5
area="tcleval([expr $bridge_diode_w*$bridge_diode_l])"
perim="tcleval([expr 2*($bridge_diode_w+$bridge_diode_l)])"
spiceprefix=X
}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VP}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VN}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VRECT}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 lab=VP}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l2 lab=VN}
C {devices/lab_pin.sym} 100 -260 0 0 {name=l3 lab=VRECT}
C {devices/lab_pin.sym} 100 60 0 0 {name=l4 lab=VSS}
