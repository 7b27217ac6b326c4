v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP0
L=8
W=0.8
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
C {lab_pin.sym} 320 30 0 1 {name=lMP0d sig_type=std_logic lab=NP0}
C {lab_pin.sym} 280 0 0 0 {name=lMP0g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMP0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMP0b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MP1
L=1
W=0.42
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
C {lab_pin.sym} 560 30 0 1 {name=lMP1d sig_type=std_logic lab=NP1}
C {lab_pin.sym} 520 0 0 0 {name=lMP1g sig_type=std_logic lab=IN}
C {lab_pin.sym} 560 -30 0 1 {name=lMP1s sig_type=std_logic lab=NP0}
C {lab_pin.sym} 560 0 0 1 {name=lMP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MP2
L=1
W=0.42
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
C {lab_pin.sym} 800 30 0 1 {name=lMP2d sig_type=std_logic lab=S}
C {lab_pin.sym} 760 0 0 0 {name=lMP2g sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 -30 0 1 {name=lMP2s sig_type=std_logic lab=NP1}
C {lab_pin.sym} 800 0 0 1 {name=lMP2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 0 {name=MN2
L=1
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
C {lab_pin.sym} 1040 -30 0 1 {name=lMN2d sig_type=std_logic lab=S}
C {lab_pin.sym} 1000 0 0 0 {name=lMN2g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 30 0 1 {name=lMN2s sig_type=std_logic lab=NN1}
C {lab_pin.sym} 1040 0 0 1 {name=lMN2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN1
L=1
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
C {lab_pin.sym} 1280 -30 0 1 {name=lMN1d sig_type=std_logic lab=NN1}
C {lab_pin.sym} 1240 0 0 0 {name=lMN1g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1280 30 0 1 {name=lMN1s sig_type=std_logic lab=NN0}
C {lab_pin.sym} 1280 0 0 1 {name=lMN1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MN0
L=4
W=3.2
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
C {lab_pin.sym} 1520 -30 0 1 {name=lMN0d sig_type=std_logic lab=NN0}
C {lab_pin.sym} 1480 0 0 0 {name=lMN0g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 30 0 1 {name=lMN0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=lMN0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MPF
L=1
W=0.42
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
C {lab_pin.sym} 320 190 0 1 {name=lMPFd sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=lMPFg sig_type=std_logic lab=S}
C {lab_pin.sym} 320 130 0 1 {name=lMPFs sig_type=std_logic lab=NP1}
C {lab_pin.sym} 320 160 0 1 {name=lMPFb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 160 0 0 {name=MNF
L=1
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
C {lab_pin.sym} 560 130 0 1 {name=lMNFd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 160 0 0 {name=lMNFg sig_type=std_logic lab=S}
C {lab_pin.sym} 560 190 0 1 {name=lMNFs sig_type=std_logic lab=NN1}
C {lab_pin.sym} 560 160 0 1 {name=lMNFb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 160 0 0 {name=MLONGP
L=8
W=0.42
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
C {lab_pin.sym} 800 190 0 1 {name=lMLONGPd sig_type=std_logic lab=SB}
C {lab_pin.sym} 760 160 0 0 {name=lMLONGPg sig_type=std_logic lab=S}
C {lab_pin.sym} 800 130 0 1 {name=lMLONGPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 160 0 1 {name=lMLONGPb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 160 0 0 {name=MLONGN
L=8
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
C {lab_pin.sym} 1040 130 0 1 {name=lMLONGNd sig_type=std_logic lab=SB}
C {lab_pin.sym} 1000 160 0 0 {name=lMLONGNg sig_type=std_logic lab=S}
C {lab_pin.sym} 1040 190 0 1 {name=lMLONGNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 160 0 1 {name=lMLONGNb sig_type=std_logic lab=VSS}
C {inv_hv.sym} 380 360 0 0 {name=xbuf}
C {lab_pin.sym} 300 360 0 0 {name=lxbuf0 sig_type=std_logic lab=SB}
C {lab_pin.sym} 300 380 0 0 {name=lxbuf1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 400 0 0 {name=lxbuf2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 420 0 0 {name=lxbuf3 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=pIN lab=IN}
C {iopin.sym} 0 -160 0 0 {name=pOUT lab=OUT}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 0 0 0 {name=pVBP lab=VBP}
