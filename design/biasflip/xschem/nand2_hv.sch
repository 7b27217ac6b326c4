v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPA
L=0.5
W=0.84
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
C {lab_pin.sym} 320 30 0 1 {name=lMPAd sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=lMPAg sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -30 0 1 {name=lMPAs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMPAb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MPB
L=0.5
W=0.84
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
C {lab_pin.sym} 560 30 0 1 {name=lMPBd sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 0 0 0 {name=lMPBg sig_type=std_logic lab=B}
C {lab_pin.sym} 560 -30 0 1 {name=lMPBs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 1 {name=lMPBb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MNA
L=0.5
W=0.84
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
C {lab_pin.sym} 800 -30 0 1 {name=lMNAd sig_type=std_logic lab=Y}
C {lab_pin.sym} 760 0 0 0 {name=lMNAg sig_type=std_logic lab=A}
C {lab_pin.sym} 800 30 0 1 {name=lMNAs sig_type=std_logic lab=M}
C {lab_pin.sym} 800 0 0 1 {name=lMNAb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 0 {name=MNB
L=0.5
W=0.84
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
C {lab_pin.sym} 1040 -30 0 1 {name=lMNBd sig_type=std_logic lab=M}
C {lab_pin.sym} 1000 0 0 0 {name=lMNBg sig_type=std_logic lab=B}
C {lab_pin.sym} 1040 30 0 1 {name=lMNBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=lMNBb sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=pA lab=A}
C {iopin.sym} 0 -160 0 0 {name=pB lab=B}
C {iopin.sym} 0 -120 0 0 {name=pY lab=Y}
C {iopin.sym} 0 -80 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -40 0 0 {name=pVSS lab=VSS}
