v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MA
L=tcleval($switch_l)
W=tcleval($switch_w)
nf=tcleval($switch_fingers)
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
C {lab_pin.sym} 220 -30 0 1 {name=lMAd sig_type=std_logic lab=LX}
C {lab_pin.sym} 180 0 0 0 {name=lMAg sig_type=std_logic lab=G}
C {lab_pin.sym} 220 30 0 1 {name=lMAs sig_type=std_logic lab=CS}
C {lab_pin.sym} 220 0 0 1 {name=lMAb sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB
L=tcleval($switch_l)
W=tcleval($switch_w)
nf=tcleval($switch_fingers)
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
C {lab_pin.sym} 420 -30 0 1 {name=lMBd sig_type=std_logic lab=VN}
C {lab_pin.sym} 380 0 0 0 {name=lMBg sig_type=std_logic lab=G}
C {lab_pin.sym} 420 30 0 1 {name=lMBs sig_type=std_logic lab=CS}
C {lab_pin.sym} 420 0 0 1 {name=lMBb sig_type=std_logic lab=VLOW}
C {iopin.sym} 0 -200 0 0 {name=pLX lab=LX}
C {iopin.sym} 0 -160 0 0 {name=pVN lab=VN}
C {ipin.sym} 0 -120 0 0 {name=pG lab=G}
C {iopin.sym} 0 -80 0 0 {name=pVLOW lab=VLOW}
