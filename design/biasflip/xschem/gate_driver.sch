v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MDU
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=lMDUd sig_type=std_logic lab=R}
C {lab_pin.sym} 280 0 0 0 {name=lMDUg sig_type=std_logic lab=PIN}
C {lab_pin.sym} 320 -30 0 1 {name=lMDUs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMDUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 0 0 0 {name=MDS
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
C {lab_pin.sym} 560 -30 0 1 {name=lMDSd sig_type=std_logic lab=R}
C {lab_pin.sym} 520 0 0 0 {name=lMDSg sig_type=std_logic lab=PIN}
C {lab_pin.sym} 560 30 0 1 {name=lMDSs sig_type=std_logic lab=K}
C {lab_pin.sym} 560 0 0 1 {name=lMDSb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MDK
L=4
W=8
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
C {lab_pin.sym} 800 -30 0 1 {name=lMDKd sig_type=std_logic lab=K}
C {lab_pin.sym} 760 0 0 0 {name=lMDKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 30 0 1 {name=lMDKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=lMDKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 0 {name=MI2P
L=0.5
W=4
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
C {lab_pin.sym} 1040 30 0 1 {name=lMI2Pd sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 0 0 0 {name=lMI2Pg sig_type=std_logic lab=A}
C {lab_pin.sym} 1040 -30 0 1 {name=lMI2Ps sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=lMI2Pb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MI2N
L=0.5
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
C {lab_pin.sym} 1280 -30 0 1 {name=lMI2Nd sig_type=std_logic lab=B}
C {lab_pin.sym} 1240 0 0 0 {name=lMI2Ng sig_type=std_logic lab=A}
C {lab_pin.sym} 1280 30 0 1 {name=lMI2Ns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=lMI2Nb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MI3P
L=0.5
W=16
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
C {lab_pin.sym} 1520 30 0 1 {name=lMI3Pd sig_type=std_logic lab=C}
C {lab_pin.sym} 1480 0 0 0 {name=lMI3Pg sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 -30 0 1 {name=lMI3Ps sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=lMI3Pb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 160 0 0 {name=MI3N
L=0.5
W=8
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
C {lab_pin.sym} 320 130 0 1 {name=lMI3Nd sig_type=std_logic lab=C}
C {lab_pin.sym} 280 160 0 0 {name=lMI3Ng sig_type=std_logic lab=B}
C {lab_pin.sym} 320 190 0 1 {name=lMI3Ns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=lMI3Nb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 160 0 0 {name=MPU
L=0.5
W=40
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
C {lab_pin.sym} 560 190 0 1 {name=lMPUd sig_type=std_logic lab=G}
C {lab_pin.sym} 520 160 0 0 {name=lMPUg sig_type=std_logic lab=C}
C {lab_pin.sym} 560 130 0 1 {name=lMPUs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 160 0 1 {name=lMPUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 160 0 0 {name=MM1
L=0.5
W=2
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
C {lab_pin.sym} 800 190 0 1 {name=lMM1d sig_type=std_logic lab=X1}
C {lab_pin.sym} 760 160 0 0 {name=lMM1g sig_type=std_logic lab=P}
C {lab_pin.sym} 800 130 0 1 {name=lMM1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 160 0 1 {name=lMM1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 160 0 0 {name=MM2
L=0.5
W=2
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
C {lab_pin.sym} 1040 190 0 1 {name=lMM2d sig_type=std_logic lab=X2}
C {lab_pin.sym} 1000 160 0 0 {name=lMM2g sig_type=std_logic lab=A}
C {lab_pin.sym} 1040 130 0 1 {name=lMM2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 160 0 1 {name=lMM2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 160 0 0 {name=MN1
L=2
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
C {lab_pin.sym} 1280 130 0 1 {name=lMN1d sig_type=std_logic lab=X1}
C {lab_pin.sym} 1240 160 0 0 {name=lMN1g sig_type=std_logic lab=X2}
C {lab_pin.sym} 1280 190 0 1 {name=lMN1s sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 1280 160 0 1 {name=lMN1b sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 160 0 0 {name=MN2
L=2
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
C {lab_pin.sym} 1520 130 0 1 {name=lMN2d sig_type=std_logic lab=X2}
C {lab_pin.sym} 1480 160 0 0 {name=lMN2g sig_type=std_logic lab=X1}
C {lab_pin.sym} 1520 190 0 1 {name=lMN2s sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 1520 160 0 1 {name=lMN2b sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 320 0 0 {name=MPD
L=0.5
W=20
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
C {lab_pin.sym} 320 290 0 1 {name=lMPDd sig_type=std_logic lab=G}
C {lab_pin.sym} 280 320 0 0 {name=lMPDg sig_type=std_logic lab=X1}
C {lab_pin.sym} 320 350 0 1 {name=lMPDs sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 320 320 0 1 {name=lMPDb sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 520 0 0 {name=R1
L=350
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 300 490 0 1 {name=lR1p sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 300 550 0 1 {name=lR1m sig_type=std_logic lab=G}
C {lab_pin.sym} 280 520 0 0 {name=lR1b sig_type=std_logic lab=VSS}
C {inv_hv.sym} 380 680 0 0 {name=xdi}
C {lab_pin.sym} 300 680 0 0 {name=lxdi0 sig_type=std_logic lab=R}
C {lab_pin.sym} 300 700 0 0 {name=lxdi1 sig_type=std_logic lab=P}
C {lab_pin.sym} 300 720 0 0 {name=lxdi2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 740 0 0 {name=lxdi3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 680 680 0 0 {name=xi1}
C {lab_pin.sym} 600 680 0 0 {name=lxi10 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 700 0 0 {name=lxi11 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 720 0 0 {name=lxi12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 740 0 0 {name=lxi13 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=pPIN lab=PIN}
C {iopin.sym} 0 -160 0 0 {name=pG lab=G}
C {iopin.sym} 0 -120 0 0 {name=pVLOW lab=VLOW}
C {iopin.sym} 0 -80 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -40 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 0 0 0 {name=pVBN lab=VBN}
