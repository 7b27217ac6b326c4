v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP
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
C {lab_pin.sym} 320 30 0 1 {name=lMPd sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=lMPg sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -30 0 1 {name=lMPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMPb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 0 0 0 {name=MN
L=0.5
W=0.42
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
C {lab_pin.sym} 560 -30 0 1 {name=lMNd sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 0 0 0 {name=lMNg sig_type=std_logic lab=A}
C {lab_pin.sym} 560 30 0 1 {name=lMNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=lMNb sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=pA lab=A}
C {iopin.sym} 0 -160 0 0 {name=pY lab=Y}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
