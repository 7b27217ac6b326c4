v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_hold: set-reset latch, Q = NOR(R, QB). S pulls QB low, R with S low pulls it high, both strongly.} -420 -460 0 0 0.3 0.3 {}
T {Between them only two keepers starved at about 10 nA from VBN and VBP hold QB on 5 x 5 um MIM,} -420 -430 0 0 0.3 0.3 {}
T {so without S or R one microsecond moves QB by 0.2 to 0.35 V over the corners (benches/sr_hold.sp), far short of Q's threshold.} -420 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MSN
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
C {lab_pin.sym} 320 30 0 1 {name=lMSNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=lMSNg sig_type=std_logic lab=S}
C {lab_pin.sym} 320 -30 0 1 {name=lMSNd sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 0 0 1 {name=lMSNb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MRP1
L=0.5
W=1.68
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
C {lab_pin.sym} 560 30 0 1 {name=lMRP1d sig_type=std_logic lab=RM}
C {lab_pin.sym} 520 0 0 0 {name=lMRP1g sig_type=std_logic lab=S}
C {lab_pin.sym} 560 -30 0 1 {name=lMRP1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 1 {name=lMRP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MRP2
L=0.5
W=1.68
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
C {lab_pin.sym} 800 30 0 1 {name=lMRP2d sig_type=std_logic lab=QB}
C {lab_pin.sym} 760 0 0 0 {name=lMRP2g sig_type=std_logic lab=RB}
C {lab_pin.sym} 800 -30 0 1 {name=lMRP2s sig_type=std_logic lab=RM}
C {lab_pin.sym} 800 0 0 1 {name=lMRP2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 0 {name=MKP0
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
C {lab_pin.sym} 1040 30 0 1 {name=lMKP0d sig_type=std_logic lab=KP}
C {lab_pin.sym} 1000 0 0 0 {name=lMKP0g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 -30 0 1 {name=lMKP0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=lMKP0b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MKP1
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
C {lab_pin.sym} 1280 30 0 1 {name=lMKP1d sig_type=std_logic lab=QB}
C {lab_pin.sym} 1240 0 0 0 {name=lMKP1g sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 -30 0 1 {name=lMKP1s sig_type=std_logic lab=KP}
C {lab_pin.sym} 1280 0 0 1 {name=lMKP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=MKN1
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
C {lab_pin.sym} 320 270 0 1 {name=lMKN1s sig_type=std_logic lab=KN}
C {lab_pin.sym} 280 240 0 0 {name=lMKN1g sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 210 0 1 {name=lMKN1d sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 240 0 1 {name=lMKN1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 240 0 0 {name=MKN0
L=4
W=0.8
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
C {lab_pin.sym} 560 270 0 1 {name=lMKN0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 240 0 0 {name=lMKN0g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 210 0 1 {name=lMKN0d sig_type=std_logic lab=KN}
C {lab_pin.sym} 560 240 0 1 {name=lMKN0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 240 0 0 {name=CH model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 1 {name=lCHc0 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 270 0 1 {name=lCHc1 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 380 480 0 0 {name=xri}
C {lab_pin.sym} 300 480 0 0 {name=lxri0 sig_type=std_logic lab=R}
C {lab_pin.sym} 300 500 0 0 {name=lxri1 sig_type=std_logic lab=RB}
C {lab_pin.sym} 300 520 0 0 {name=lxri2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 540 0 0 {name=lxri3 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 780 480 0 0 {name=xq}
C {lab_pin.sym} 700 480 0 0 {name=lxq0 sig_type=std_logic lab=R}
C {lab_pin.sym} 700 500 0 0 {name=lxq1 sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 520 0 0 {name=lxq2 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 540 0 0 {name=lxq3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 560 0 0 {name=lxq4 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -320 0 0 {name=pS lab=S}
C {iopin.sym} 0 -280 0 0 {name=pR lab=R}
C {iopin.sym} 0 -240 0 0 {name=pQ lab=Q}
C {iopin.sym} 0 -200 0 0 {name=pQB lab=QB}
C {iopin.sym} 0 -160 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -120 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -80 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 -40 0 0 {name=pVBP lab=VBP}
