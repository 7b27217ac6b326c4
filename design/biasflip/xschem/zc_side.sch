v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPR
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
C {lab_pin.sym} 320 30 0 1 {name=lMPRd sig_type=std_logic lab=GB}
C {lab_pin.sym} 280 0 0 0 {name=lMPRg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMPRs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMPRb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MPI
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
C {lab_pin.sym} 560 30 0 1 {name=lMPId sig_type=std_logic lab=D}
C {lab_pin.sym} 520 0 0 0 {name=lMPIg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 -30 0 1 {name=lMPIs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 1 {name=lMPIb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MNR
L=2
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
C {lab_pin.sym} 800 -30 0 1 {name=lMNRd sig_type=std_logic lab=GB}
C {lab_pin.sym} 760 0 0 0 {name=lMNRg sig_type=std_logic lab=GB}
C {lab_pin.sym} 800 30 0 1 {name=lMNRs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=lMNRb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 0 {name=MNI
L=2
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
C {lab_pin.sym} 1040 -30 0 1 {name=lMNId sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 0 0 0 {name=lMNIg sig_type=std_logic lab=GB}
C {lab_pin.sym} 1040 30 0 1 {name=lMNIs sig_type=std_logic lab=TERM}
C {lab_pin.sym} 1040 0 0 1 {name=lMNIb sig_type=std_logic lab=VSS}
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
