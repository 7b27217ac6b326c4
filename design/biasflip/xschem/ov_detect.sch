v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MREF
L=4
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
C {lab_pin.sym} 320 30 0 1 {name=lMREFd sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 0 0 0 {name=lMREFg sig_type=std_logic lab=VG}
C {lab_pin.sym} 320 -30 0 1 {name=lMREFs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMREFb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MREFK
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
C {lab_pin.sym} 320 170 0 1 {name=lMREFKd sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 200 0 0 {name=lMREFKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 230 0 1 {name=lMREFKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=lMREFKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MSEN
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 560 30 0 1 {name=lMSENd sig_type=std_logic lab=CMP}
C {lab_pin.sym} 520 0 0 0 {name=lMSENg sig_type=std_logic lab=VG}
C {lab_pin.sym} 560 -30 0 1 {name=lMSENs sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 0 0 1 {name=lMSENb sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MKA0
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
C {lab_pin.sym} 320 370 0 1 {name=lMKA0d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 280 400 0 0 {name=lMKA0g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 430 0 1 {name=lMKA0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=lMKA0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 400 0 0 {name=MKA1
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
C {lab_pin.sym} 560 370 0 1 {name=lMKA1d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 520 400 0 0 {name=lMKA1g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 430 0 1 {name=lMKA1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 400 0 1 {name=lMKA1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MKA2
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
C {lab_pin.sym} 800 370 0 1 {name=lMKA2d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 760 400 0 0 {name=lMKA2g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 430 0 1 {name=lMKA2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=lMKA2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 400 0 0 {name=MKA3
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
C {lab_pin.sym} 1040 370 0 1 {name=lMKA3d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1000 400 0 0 {name=lMKA3g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 430 0 1 {name=lMKA3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 400 0 1 {name=lMKA3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 400 0 0 {name=MKA4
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
C {lab_pin.sym} 1280 370 0 1 {name=lMKA4d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1240 400 0 0 {name=lMKA4g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 430 0 1 {name=lMKA4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=lMKA4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=MKA5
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
C {lab_pin.sym} 1520 370 0 1 {name=lMKA5d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1480 400 0 0 {name=lMKA5g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 430 0 1 {name=lMKA5s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=lMKA5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 400 0 0 {name=MKA6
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
C {lab_pin.sym} 1760 370 0 1 {name=lMKA6d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1720 400 0 0 {name=lMKA6g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1760 430 0 1 {name=lMKA6s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 400 0 1 {name=lMKA6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MKB0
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
C {lab_pin.sym} 320 570 0 1 {name=lMKB0d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 280 600 0 0 {name=lMKB0g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 630 0 1 {name=lMKB0s sig_type=std_logic lab=KB}
C {lab_pin.sym} 320 600 0 1 {name=lMKB0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 600 0 0 {name=MKB1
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
C {lab_pin.sym} 560 570 0 1 {name=lMKB1d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 520 600 0 0 {name=lMKB1g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 630 0 1 {name=lMKB1s sig_type=std_logic lab=KB}
C {lab_pin.sym} 560 600 0 1 {name=lMKB1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=MKB2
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
C {lab_pin.sym} 800 570 0 1 {name=lMKB2d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 760 600 0 0 {name=lMKB2g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 630 0 1 {name=lMKB2s sig_type=std_logic lab=KB}
C {lab_pin.sym} 800 600 0 1 {name=lMKB2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 600 0 0 {name=MKB3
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
C {lab_pin.sym} 1040 570 0 1 {name=lMKB3d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1000 600 0 0 {name=lMKB3g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 630 0 1 {name=lMKB3s sig_type=std_logic lab=KB}
C {lab_pin.sym} 1040 600 0 1 {name=lMKB3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 600 0 0 {name=MKB4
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
C {lab_pin.sym} 1280 570 0 1 {name=lMKB4d sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1240 600 0 0 {name=lMKB4g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 630 0 1 {name=lMKB4s sig_type=std_logic lab=KB}
C {lab_pin.sym} 1280 600 0 1 {name=lMKB4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=MKS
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
C {lab_pin.sym} 320 770 0 1 {name=lMKSd sig_type=std_logic lab=KB}
C {lab_pin.sym} 280 800 0 0 {name=lMKSg sig_type=std_logic lab=OVB}
C {lab_pin.sym} 320 830 0 1 {name=lMKSs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=lMKSb sig_type=std_logic lab=VSS}
C {reader.sym} 380 1000 0 0 {name=xread}
C {lab_pin.sym} 300 1000 0 0 {name=lxread0 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 300 1020 0 0 {name=lxread1 sig_type=std_logic lab=OVB}
C {lab_pin.sym} 300 1040 0 0 {name=lxread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1060 0 0 {name=lxread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1080 0 0 {name=lxread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 1100 0 0 {name=lxread5 sig_type=std_logic lab=VBP}
C {inv_hv.sym} 680 1000 0 0 {name=xinv}
C {lab_pin.sym} 600 1000 0 0 {name=lxinv0 sig_type=std_logic lab=OVB}
C {lab_pin.sym} 600 1020 0 0 {name=lxinv1 sig_type=std_logic lab=OV}
C {lab_pin.sym} 600 1040 0 0 {name=lxinv2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1060 0 0 {name=lxinv3 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=pVRECT lab=VRECT}
C {iopin.sym} 0 -160 0 0 {name=pOV lab=OV}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 0 0 0 {name=pVBP lab=VBP}
