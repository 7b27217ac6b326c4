v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lx_damp: RD and CD in series between LX and VP damp the LX ring after each opening.} -420 -460 0 0 0.3 0.3 {}
T {CD, 16 MIM squares of 30 um in parallel, about 30 pF, dwarfs the 1.2 pF on LX; RD is near} -420 -430 0 0 0.3 0.3 {}
T {sqrt(L / CD), 5.3 kOhm for the 820 uH inductor. During a flip LX sits on VN,} -420 -400 0 0 0.3 0.3 {}
T {so the pair lies across Cp and carries only CD dV/dt. Bottom plate (c0, metal3) on VP.} -420 -370 0 0 0.3 0.3 {}
T {RD is res_generic_po, whose model is linear. The res_high_po model takes abs() of the voltage} -420 -340 0 0 0.3 0.3 {}
T {across it, and with the damper resting near 0 V the transient stalled at the cold corners.} -420 -310 0 0 0.3 0.3 {}
N 0 -260 0 -230 {lab=LX}
N 0 -170 0 -60 {lab=LXD}
N 0 0 0 30 {lab=VP}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=RD
W=0.8
L=82
model=res_generic_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -30 2 0 {name=CD[15:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=LX}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VP}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l1 lab=LX}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l2 lab=LXD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l3 lab=VP}
