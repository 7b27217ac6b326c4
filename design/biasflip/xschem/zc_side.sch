v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zc_side: common-gate comparator on the forward drop of the lower bridge diode on TERM. MNR sets GI one replica} -420 -460 0 0 0.3 0.3 {}
T {drop DR below its own gate, so MNI, whose body sits on its source, passes the load current where the bridge diode} -420 -430 0 0 0.3 0.3 {}
T {carries the replica's current density. C falls when the bridge current drops below that threshold (end of conduction).} -420 -400 0 0 0.3 0.3 {}
T {MNI sits in an isolated p-well on TERM inside a deep n-well also on TERM, so both wells follow TERM to VRECT + Vd.} -420 -370 0 0 0.3 0.3 {}
T {MNC keeps D on the VDD side while TERM is high and MNI's drain junction lifts its drain above VDD.} -420 -340 0 0 0.3 0.3 {}
T {DR sits in an isolated p-well on A inside a deep n-well on VDD. Sizes from params.tcl.} -420 -310 0 0 0.3 0.3 {}
T {MPR and MPI are each two series pairs in parallel of the bias_ref unit, so they carry its current with four times its area.} -420 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 420 0 0 0 {name=DR
model=diode_pw2nd_05v5
area="'replica_w*replica_l'"
perim="'2*(replica_w+replica_l)'"
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lDRc sig_type=std_logic lab=GI}
C {lab_pin.sym} 420 30 0 1 {name=lDRa sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=MNR
L="tcleval($comparator_l)"
W="tcleval($comparator_w)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=lMNRs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=lMNRg sig_type=std_logic lab=A}
C {lab_pin.sym} 580 -30 0 1 {name=lMNRd sig_type=std_logic lab=GI}
C {lab_pin.sym} 580 0 0 1 {name=lMNRb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MNC
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=lMNCs sig_type=std_logic lab=X}
C {lab_pin.sym} 980 0 0 0 {name=lMNCg sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=lMNCd sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 0 0 1 {name=lMNCb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 0 0 0 {name=MNI
L="tcleval($comparator_l)"
W="tcleval($comparator_w)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1240 30 0 1 {name=lMNIs sig_type=std_logic lab=TERM}
C {lab_pin.sym} 1200 0 0 0 {name=lMNIg sig_type=std_logic lab=GI}
C {lab_pin.sym} 1240 -30 0 1 {name=lMNId sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 0 0 1 {name=lMNIb sig_type=std_logic lab=TERM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MPRA1
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=lMPRA1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=lMPRA1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -170 0 1 {name=lMPRA1d sig_type=std_logic lab=NRA}
C {lab_pin.sym} 320 -200 0 1 {name=lMPRA1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -80 0 0 {name=MPRA2
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 -110 0 1 {name=lMPRA2s sig_type=std_logic lab=NRA}
C {lab_pin.sym} 280 -80 0 0 {name=lMPRA2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -50 0 1 {name=lMPRA2d sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -80 0 1 {name=lMPRA2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -200 0 0 {name=MPRB1
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -230 0 1 {name=lMPRB1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=lMPRB1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 -170 0 1 {name=lMPRB1d sig_type=std_logic lab=NRB}
C {lab_pin.sym} 440 -200 0 1 {name=lMPRB1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -80 0 0 {name=MPRB2
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -110 0 1 {name=lMPRB2s sig_type=std_logic lab=NRB}
C {lab_pin.sym} 400 -80 0 0 {name=lMPRB2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 -50 0 1 {name=lMPRB2d sig_type=std_logic lab=A}
C {lab_pin.sym} 440 -80 0 1 {name=lMPRB2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -200 0 0 {name=MPIA1
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 1 {name=lMPIA1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -200 0 0 {name=lMPIA1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -170 0 1 {name=lMPIA1d sig_type=std_logic lab=NIA}
C {lab_pin.sym} 800 -200 0 1 {name=lMPIA1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -80 0 0 {name=MPIA2
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 800 -110 0 1 {name=lMPIA2s sig_type=std_logic lab=NIA}
C {lab_pin.sym} 760 -80 0 0 {name=lMPIA2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -50 0 1 {name=lMPIA2d sig_type=std_logic lab=D}
C {lab_pin.sym} 800 -80 0 1 {name=lMPIA2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=MPIB1
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=lMPIB1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=lMPIB1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -170 0 1 {name=lMPIB1d sig_type=std_logic lab=NIB}
C {lab_pin.sym} 920 -200 0 1 {name=lMPIB1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -80 0 0 {name=MPIB2
L=8
W="tcleval([expr \{2.0*$comparator_current/25\}])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -110 0 1 {name=lMPIB2s sig_type=std_logic lab=NIB}
C {lab_pin.sym} 880 -80 0 0 {name=lMPIB2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -50 0 1 {name=lMPIB2d sig_type=std_logic lab=D}
C {lab_pin.sym} 920 -80 0 1 {name=lMPIB2b sig_type=std_logic lab=VDD}
C {reader.sym} 380 200 0 0 {name=xread}
C {lab_pin.sym} 300 200 0 0 {name=lxread0 sig_type=std_logic lab=D}
C {lab_pin.sym} 300 220 0 0 {name=lxread1 sig_type=std_logic lab=C}
C {lab_pin.sym} 300 240 0 0 {name=lxread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=lxread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 280 0 0 {name=lxread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 300 0 0 {name=lxread5 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pTERM lab=TERM}
C {iopin.sym} 0 -160 0 0 {name=pC lab=C}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 0 0 0 {name=pVBP lab=VBP}
