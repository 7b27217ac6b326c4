v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MSRC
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
C {lab_pin.sym} 320 30 0 1 {name=lMSRCd sig_type=std_logic lab=SPL}
C {lab_pin.sym} 280 0 0 0 {name=lMSRCg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMSRCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMSRCb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MSP0
L=16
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
C {lab_pin.sym} 320 230 0 1 {name=lMSP0d sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 280 200 0 0 {name=lMSP0g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 170 0 1 {name=lMSP0s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 320 200 0 1 {name=lMSP0b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 200 0 0 {name=MSP1
L=16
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
C {lab_pin.sym} 560 230 0 1 {name=lMSP1d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 520 200 0 0 {name=lMSP1g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 170 0 1 {name=lMSP1s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 560 200 0 1 {name=lMSP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=MSP2
L=16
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
C {lab_pin.sym} 800 230 0 1 {name=lMSP2d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 760 200 0 0 {name=lMSP2g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 170 0 1 {name=lMSP2s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 800 200 0 1 {name=lMSP2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 200 0 0 {name=MSP3
L=16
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
C {lab_pin.sym} 1040 230 0 1 {name=lMSP3d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 1000 200 0 0 {name=lMSP3g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 170 0 1 {name=lMSP3s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1040 200 0 1 {name=lMSP3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 200 0 0 {name=MSP4
L=16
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
C {lab_pin.sym} 1280 230 0 1 {name=lMSP4d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 1240 200 0 0 {name=lMSP4g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 170 0 1 {name=lMSP4s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1280 200 0 1 {name=lMSP4b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MSP5
L=16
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
C {lab_pin.sym} 1520 230 0 1 {name=lMSP5d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 1480 200 0 0 {name=lMSP5g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 170 0 1 {name=lMSP5s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1520 200 0 1 {name=lMSP5b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 200 0 0 {name=MSP6
L=16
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
C {lab_pin.sym} 1760 230 0 1 {name=lMSP6d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 1720 200 0 0 {name=lMSP6g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 170 0 1 {name=lMSP6s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1760 200 0 1 {name=lMSP6b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 200 0 0 {name=MSP7
L=16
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
C {lab_pin.sym} 2000 230 0 1 {name=lMSP7d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 1960 200 0 0 {name=lMSP7g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 170 0 1 {name=lMSP7s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 2000 200 0 1 {name=lMSP7b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 200 0 0 {name=MSP8
L=16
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
C {lab_pin.sym} 2240 230 0 1 {name=lMSP8d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 2200 200 0 0 {name=lMSP8g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 170 0 1 {name=lMSP8s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 2240 200 0 1 {name=lMSP8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 200 0 0 {name=MSP9
L=16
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
C {lab_pin.sym} 2480 230 0 1 {name=lMSP9d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 2440 200 0 0 {name=lMSP9g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 170 0 1 {name=lMSP9s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 2480 200 0 1 {name=lMSP9b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 200 0 0 {name=MSP10
L=16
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
C {lab_pin.sym} 2720 230 0 1 {name=lMSP10d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 2680 200 0 0 {name=lMSP10g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 170 0 1 {name=lMSP10s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 2720 200 0 1 {name=lMSP10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 200 0 0 {name=MSP11
L=16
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
C {lab_pin.sym} 2960 230 0 1 {name=lMSP11d sig_type=std_logic lab=VTR}
C {lab_pin.sym} 2920 200 0 0 {name=lMSP11g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 170 0 1 {name=lMSP11s sig_type=std_logic lab=SPL}
C {lab_pin.sym} 2960 200 0 1 {name=lMSP11b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 400 0 0 {name=RT
L=7000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 300 370 0 1 {name=lRTp sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 430 0 1 {name=lRTm sig_type=std_logic lab=VTR}
C {lab_pin.sym} 280 400 0 0 {name=lRTb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MRD
L=4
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
C {lab_pin.sym} 320 570 0 1 {name=lMRDd sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 280 600 0 0 {name=lMRDg sig_type=std_logic lab=P}
C {lab_pin.sym} 320 630 0 1 {name=lMRDs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=lMRDb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 600 0 0 {name=CR model=cap_mim_m3_1 W=69 L=69 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=lCRc0 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 540 630 0 1 {name=lCRc1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MT0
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
C {lab_pin.sym} 320 830 0 1 {name=lMT0d sig_type=std_logic lab=U1}
C {lab_pin.sym} 280 800 0 0 {name=lMT0g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 770 0 1 {name=lMT0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 800 0 1 {name=lMT0b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 800 0 0 {name=MT1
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
C {lab_pin.sym} 560 830 0 1 {name=lMT1d sig_type=std_logic lab=U2}
C {lab_pin.sym} 520 800 0 0 {name=lMT1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 770 0 1 {name=lMT1s sig_type=std_logic lab=U1}
C {lab_pin.sym} 560 800 0 1 {name=lMT1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 800 0 0 {name=MT2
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
C {lab_pin.sym} 800 830 0 1 {name=lMT2d sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 760 800 0 0 {name=lMT2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 770 0 1 {name=lMT2s sig_type=std_logic lab=U2}
C {lab_pin.sym} 800 800 0 1 {name=lMT2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=MA
L=2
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
C {lab_pin.sym} 320 1030 0 1 {name=lMAd sig_type=std_logic lab=DA}
C {lab_pin.sym} 280 1000 0 0 {name=lMAg sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 320 970 0 1 {name=lMAs sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 1000 0 1 {name=lMAb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1000 0 0 {name=MB
L=2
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
C {lab_pin.sym} 560 1030 0 1 {name=lMBd sig_type=std_logic lab=CMP}
C {lab_pin.sym} 520 1000 0 0 {name=lMBg sig_type=std_logic lab=VTR}
C {lab_pin.sym} 560 970 0 1 {name=lMBs sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 560 1000 0 1 {name=lMBb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1200 0 0 {name=MLA
L=4
W=1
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
C {lab_pin.sym} 320 1170 0 1 {name=lMLAd sig_type=std_logic lab=DA}
C {lab_pin.sym} 280 1200 0 0 {name=lMLAg sig_type=std_logic lab=DA}
C {lab_pin.sym} 320 1230 0 1 {name=lMLAs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=lMLAb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 1200 0 0 {name=MLB
L=4
W=1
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
C {lab_pin.sym} 560 1170 0 1 {name=lMLBd sig_type=std_logic lab=CMP}
C {lab_pin.sym} 520 1200 0 0 {name=lMLBg sig_type=std_logic lab=DA}
C {lab_pin.sym} 560 1230 0 1 {name=lMLBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1200 0 1 {name=lMLBb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1400 0 0 {name=MO0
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
C {lab_pin.sym} 320 1430 0 1 {name=lMO0d sig_type=std_logic lab=V1}
C {lab_pin.sym} 280 1400 0 0 {name=lMO0g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 1370 0 1 {name=lMO0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1400 0 1 {name=lMO0b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1400 0 0 {name=MO1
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
C {lab_pin.sym} 560 1430 0 1 {name=lMO1d sig_type=std_logic lab=V2}
C {lab_pin.sym} 520 1400 0 0 {name=lMO1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 1370 0 1 {name=lMO1s sig_type=std_logic lab=V1}
C {lab_pin.sym} 560 1400 0 1 {name=lMO1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1400 0 0 {name=MO2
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
C {lab_pin.sym} 800 1430 0 1 {name=lMO2d sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 760 1400 0 0 {name=lMO2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 1370 0 1 {name=lMO2s sig_type=std_logic lab=V2}
C {lab_pin.sym} 800 1400 0 1 {name=lMO2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1600 0 0 {name=MON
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
C {lab_pin.sym} 320 1570 0 1 {name=lMONd sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 280 1600 0 0 {name=lMONg sig_type=std_logic lab=CMP}
C {lab_pin.sym} 320 1630 0 1 {name=lMONs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=lMONb sig_type=std_logic lab=VSS}
C {reader.sym} 380 1800 0 0 {name=xread}
C {lab_pin.sym} 300 1800 0 0 {name=lxread0 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 300 1820 0 0 {name=lxread1 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 300 1840 0 0 {name=lxread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1860 0 0 {name=lxread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1880 0 0 {name=lxread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 1900 0 0 {name=lxread5 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pP lab=P}
C {iopin.sym} 0 -160 0 0 {name=pKICK lab=KICK}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 0 0 0 {name=pVBP lab=VBP}
