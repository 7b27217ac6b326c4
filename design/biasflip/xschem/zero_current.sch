v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPSR
L=8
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
C {lab_pin.sym} 320 30 0 1 {name=lMPSRd sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 0 0 0 {name=lMPSRg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMPSRs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMPSRb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MPGR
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
C {lab_pin.sym} 560 30 0 1 {name=lMPGRd sig_type=std_logic lab=GZ}
C {lab_pin.sym} 520 0 0 0 {name=lMPGRg sig_type=std_logic lab=PB}
C {lab_pin.sym} 560 -30 0 1 {name=lMPGRs sig_type=std_logic lab=S1}
C {lab_pin.sym} 560 0 0 1 {name=lMPGRb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MNR
L=1
W=4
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
C {lab_pin.sym} 800 -30 0 1 {name=lMNRd sig_type=std_logic lab=GZ}
C {lab_pin.sym} 760 0 0 0 {name=lMNRg sig_type=std_logic lab=GZ}
C {lab_pin.sym} 800 30 0 1 {name=lMNRs sig_type=std_logic lab=LX}
C {lab_pin.sym} 800 0 0 1 {name=lMNRb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 0 {name=MNI
L=1
W=4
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
C {lab_pin.sym} 1040 -30 0 1 {name=lMNId sig_type=std_logic lab=ZM}
C {lab_pin.sym} 1000 0 0 0 {name=lMNIg sig_type=std_logic lab=GZ}
C {lab_pin.sym} 1040 30 0 1 {name=lMNIs sig_type=std_logic lab=VN}
C {lab_pin.sym} 1040 0 0 1 {name=lMNIb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MNS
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=lMNSd sig_type=std_logic lab=ZD}
C {lab_pin.sym} 1240 0 0 0 {name=lMNSg sig_type=std_logic lab=P}
C {lab_pin.sym} 1280 30 0 1 {name=lMNSs sig_type=std_logic lab=ZM}
C {lab_pin.sym} 1280 0 0 1 {name=lMNSb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MPA
L=1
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
C {lab_pin.sym} 1520 30 0 1 {name=lMPAd sig_type=std_logic lab=ZD}
C {lab_pin.sym} 1480 0 0 0 {name=lMPAg sig_type=std_logic lab=ZD}
C {lab_pin.sym} 1520 -30 0 1 {name=lMPAs sig_type=std_logic lab=ZS}
C {lab_pin.sym} 1520 0 0 1 {name=lMPAb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MPB
L=1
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
C {lab_pin.sym} 320 190 0 1 {name=lMPBd sig_type=std_logic lab=ZON}
C {lab_pin.sym} 280 160 0 0 {name=lMPBg sig_type=std_logic lab=ZD}
C {lab_pin.sym} 320 130 0 1 {name=lMPBs sig_type=std_logic lab=ZS}
C {lab_pin.sym} 320 160 0 1 {name=lMPBb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 160 0 0 {name=MNK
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
C {lab_pin.sym} 560 130 0 1 {name=lMNKd sig_type=std_logic lab=ZON}
C {lab_pin.sym} 520 160 0 0 {name=lMNKg sig_type=std_logic lab=P}
C {lab_pin.sym} 560 190 0 1 {name=lMNKs sig_type=std_logic lab=K}
C {lab_pin.sym} 560 160 0 1 {name=lMNKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 160 0 0 {name=MNSK
L=4
W=40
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
C {lab_pin.sym} 800 130 0 1 {name=lMNSKd sig_type=std_logic lab=K}
C {lab_pin.sym} 760 160 0 0 {name=lMNSKg sig_type=std_logic lab=NREF}
C {lab_pin.sym} 800 190 0 1 {name=lMNSKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=lMNSKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 160 0 0 {name=MSINKP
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
C {lab_pin.sym} 1040 130 0 1 {name=lMSINKPd sig_type=std_logic lab=GZP}
C {lab_pin.sym} 1000 160 0 0 {name=lMSINKPg sig_type=std_logic lab=P}
C {lab_pin.sym} 1040 190 0 1 {name=lMSINKPs sig_type=std_logic lab=KP}
C {lab_pin.sym} 1040 160 0 1 {name=lMSINKPb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 160 0 0 {name=MSINKPM
L=4
W=40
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
C {lab_pin.sym} 1280 130 0 1 {name=lMSINKPMd sig_type=std_logic lab=KP}
C {lab_pin.sym} 1240 160 0 0 {name=lMSINKPMg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 190 0 1 {name=lMSINKPMs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 160 0 1 {name=lMSINKPMb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 160 0 0 {name=MRP
L=1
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
C {lab_pin.sym} 1520 190 0 1 {name=lMRPd sig_type=std_logic lab=GZP}
C {lab_pin.sym} 1480 160 0 0 {name=lMRPg sig_type=std_logic lab=GZP}
C {lab_pin.sym} 1520 130 0 1 {name=lMRPs sig_type=std_logic lab=LX}
C {lab_pin.sym} 1520 160 0 1 {name=lMRPb sig_type=std_logic lab=LX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=MIP
L=1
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
C {lab_pin.sym} 320 350 0 1 {name=lMIPd sig_type=std_logic lab=ZDP}
C {lab_pin.sym} 280 320 0 0 {name=lMIPg sig_type=std_logic lab=GZP}
C {lab_pin.sym} 320 290 0 1 {name=lMIPs sig_type=std_logic lab=VN}
C {lab_pin.sym} 320 320 0 1 {name=lMIPb sig_type=std_logic lab=VN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 320 0 0 {name=MSP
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 560 290 0 1 {name=lMSPd sig_type=std_logic lab=ZDQ}
C {lab_pin.sym} 520 320 0 0 {name=lMSPg sig_type=std_logic lab=P}
C {lab_pin.sym} 560 350 0 1 {name=lMSPs sig_type=std_logic lab=ZDP}
C {lab_pin.sym} 560 320 0 1 {name=lMSPb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 320 0 0 {name=MNA
L=1
W=4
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
C {lab_pin.sym} 800 290 0 1 {name=lMNAd sig_type=std_logic lab=ZDQ}
C {lab_pin.sym} 760 320 0 0 {name=lMNAg sig_type=std_logic lab=ZDQ}
C {lab_pin.sym} 800 350 0 1 {name=lMNAs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 320 0 1 {name=lMNAb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 320 0 0 {name=MNB
L=1
W=4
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
C {lab_pin.sym} 1040 290 0 1 {name=lMNBd sig_type=std_logic lab=ZOP}
C {lab_pin.sym} 1000 320 0 0 {name=lMNBg sig_type=std_logic lab=ZDQ}
C {lab_pin.sym} 1040 350 0 1 {name=lMNBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 320 0 1 {name=lMNBb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 320 0 0 {name=MPSP
L=8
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
C {lab_pin.sym} 1280 350 0 1 {name=lMPSPd sig_type=std_logic lab=S2}
C {lab_pin.sym} 1240 320 0 0 {name=lMPSPg sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1280 290 0 1 {name=lMPSPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 320 0 1 {name=lMPSPb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 320 0 0 {name=MPGP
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
C {lab_pin.sym} 1520 350 0 1 {name=lMPGPd sig_type=std_logic lab=ZOP}
C {lab_pin.sym} 1480 320 0 0 {name=lMPGPg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 290 0 1 {name=lMPGPs sig_type=std_logic lab=S2}
C {lab_pin.sym} 1520 320 0 1 {name=lMPGPb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 480 0 0 {name=MSA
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
C {lab_pin.sym} 1280 510 0 1 {name=lMSAd sig_type=std_logic lab=SELX}
C {lab_pin.sym} 1240 480 0 0 {name=lMSAg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 450 0 1 {name=lMSAs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 480 0 1 {name=lMSAb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 480 0 0 {name=MSB
L=4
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
C {lab_pin.sym} 1520 510 0 1 {name=lMSBd sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1480 480 0 0 {name=lMSBg sig_type=std_logic lab=VN}
C {lab_pin.sym} 1520 450 0 1 {name=lMSBs sig_type=std_logic lab=SELX}
C {lab_pin.sym} 1520 480 0 1 {name=lMSBb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 640 0 0 {name=MSC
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
C {lab_pin.sym} 320 610 0 1 {name=lMSCd sig_type=std_logic lab=SELB}
C {lab_pin.sym} 280 640 0 0 {name=lMSCg sig_type=std_logic lab=VN}
C {lab_pin.sym} 320 670 0 1 {name=lMSCs sig_type=std_logic lab=SELY}
C {lab_pin.sym} 320 640 0 1 {name=lMSCb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 640 0 0 {name=MSD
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
C {lab_pin.sym} 560 610 0 1 {name=lMSDd sig_type=std_logic lab=SELY}
C {lab_pin.sym} 520 640 0 0 {name=lMSDg sig_type=std_logic lab=P}
C {lab_pin.sym} 560 670 0 1 {name=lMSDs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 640 0 1 {name=lMSDb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 640 0 0 {name=MSH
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
C {lab_pin.sym} 800 610 0 1 {name=lMSHd sig_type=std_logic lab=SELB}
C {lab_pin.sym} 760 640 0 0 {name=lMSHg sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 670 0 1 {name=lMSHs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 640 0 1 {name=lMSHb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 640 0 0 {name=MZQ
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
C {lab_pin.sym} 1280 610 0 1 {name=lMZQd sig_type=std_logic lab=ZDQ}
C {lab_pin.sym} 1240 640 0 0 {name=lMZQg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 670 0 1 {name=lMZQs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 640 0 1 {name=lMZQb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=MZON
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
C {lab_pin.sym} 320 770 0 1 {name=lMZONd sig_type=std_logic lab=ZON}
C {lab_pin.sym} 280 800 0 0 {name=lMZONg sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 830 0 1 {name=lMZONs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=lMZONb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 800 0 0 {name=MZOP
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
C {lab_pin.sym} 560 770 0 1 {name=lMZOPd sig_type=std_logic lab=ZOP}
C {lab_pin.sym} 520 800 0 0 {name=lMZOPg sig_type=std_logic lab=PB}
C {lab_pin.sym} 560 830 0 1 {name=lMZOPs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 800 0 1 {name=lMZOPb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 640 0 0 {name=MGZ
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
C {lab_pin.sym} 1520 610 0 1 {name=lMGZd sig_type=std_logic lab=GZ}
C {lab_pin.sym} 1480 640 0 0 {name=lMGZg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 670 0 1 {name=lMGZs sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 1520 640 0 1 {name=lMGZb sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 640 0 0 {name=MPE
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
C {lab_pin.sym} 1040 670 0 1 {name=lMPEd sig_type=std_logic lab=ZS}
C {lab_pin.sym} 1000 640 0 0 {name=lMPEg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1040 610 0 1 {name=lMPEs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 640 0 1 {name=lMPEb sig_type=std_logic lab=VDD}
C {inv_hv.sym} 380 840 0 0 {name=xsi}
C {lab_pin.sym} 300 840 0 0 {name=lxsi0 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 300 860 0 0 {name=lxsi1 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 300 880 0 0 {name=lxsi2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 900 0 0 {name=lxsi3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 680 840 0 0 {name=xin}
C {lab_pin.sym} 600 840 0 0 {name=lxin0 sig_type=std_logic lab=ZON}
C {lab_pin.sym} 600 860 0 0 {name=lxin1 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 600 880 0 0 {name=lxin2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 900 0 0 {name=lxin3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 980 840 0 0 {name=xip2}
C {lab_pin.sym} 900 840 0 0 {name=lxip20 sig_type=std_logic lab=ZOP}
C {lab_pin.sym} 900 860 0 0 {name=lxip21 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 900 880 0 0 {name=lxip22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 900 0 0 {name=lxip23 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 1280 840 0 0 {name=xm1}
C {lab_pin.sym} 1200 840 0 0 {name=lxm10 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1200 860 0 0 {name=lxm11 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1200 880 0 0 {name=lxm12 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1200 900 0 0 {name=lxm13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 920 0 0 {name=lxm14 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 380 1180 0 0 {name=xm2}
C {lab_pin.sym} 300 1180 0 0 {name=lxm20 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 300 1200 0 0 {name=lxm21 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 300 1220 0 0 {name=lxm22 sig_type=std_logic lab=M2}
C {lab_pin.sym} 300 1240 0 0 {name=lxm23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1260 0 0 {name=lxm24 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 680 1180 0 0 {name=xm3}
C {lab_pin.sym} 600 1180 0 0 {name=lxm30 sig_type=std_logic lab=M1}
C {lab_pin.sym} 600 1200 0 0 {name=lxm31 sig_type=std_logic lab=M2}
C {lab_pin.sym} 600 1220 0 0 {name=lxm32 sig_type=std_logic lab=Z}
C {lab_pin.sym} 600 1240 0 0 {name=lxm33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1260 0 0 {name=lxm34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=MPSC
L=8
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
C {lab_pin.sym} 320 1030 0 1 {name=lMPSCd sig_type=std_logic lab=SC1}
C {lab_pin.sym} 280 1000 0 0 {name=lMPSCg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 970 0 1 {name=lMPSCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1000 0 1 {name=lMPSCb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1000 0 0 {name=MPGC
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
C {lab_pin.sym} 560 1030 0 1 {name=lMPGCd sig_type=std_logic lab=NREF}
C {lab_pin.sym} 520 1000 0 0 {name=lMPGCg sig_type=std_logic lab=PB}
C {lab_pin.sym} 560 970 0 1 {name=lMPGCs sig_type=std_logic lab=SC1}
C {lab_pin.sym} 560 1000 0 1 {name=lMPGCb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1000 0 0 {name=MNDC
L=4
W=40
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
C {lab_pin.sym} 800 970 0 1 {name=lMNDCd sig_type=std_logic lab=NREF}
C {lab_pin.sym} 760 1000 0 0 {name=lMNDCg sig_type=std_logic lab=NREF}
C {lab_pin.sym} 800 1030 0 1 {name=lMNDCs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=lMNDCb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 1000 0 0 {name=MNOFF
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
C {lab_pin.sym} 1040 970 0 1 {name=lMNOFFd sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1000 1000 0 0 {name=lMNOFFg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1040 1030 0 1 {name=lMNOFFs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1000 0 1 {name=lMNOFFb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1160 0 0 {name=MNSC
L=4
W=40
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
C {lab_pin.sym} 320 1130 0 1 {name=lMNSCd sig_type=std_logic lab=SC2}
C {lab_pin.sym} 280 1160 0 0 {name=lMNSCg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1190 0 1 {name=lMNSCs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1160 0 1 {name=lMNSCb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 1160 0 0 {name=MNGC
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
C {lab_pin.sym} 560 1130 0 1 {name=lMNGCd sig_type=std_logic lab=PREF}
C {lab_pin.sym} 520 1160 0 0 {name=lMNGCg sig_type=std_logic lab=P}
C {lab_pin.sym} 560 1190 0 1 {name=lMNGCs sig_type=std_logic lab=SC2}
C {lab_pin.sym} 560 1160 0 1 {name=lMNGCb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1160 0 0 {name=MPDC
L=8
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
C {lab_pin.sym} 800 1190 0 1 {name=lMPDCd sig_type=std_logic lab=PREF}
C {lab_pin.sym} 760 1160 0 0 {name=lMPDCg sig_type=std_logic lab=PREF}
C {lab_pin.sym} 800 1130 0 1 {name=lMPDCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1160 0 1 {name=lMPDCb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1160 0 0 {name=MPOFF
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
C {lab_pin.sym} 1040 1190 0 1 {name=lMPOFFd sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1000 1160 0 0 {name=lMPOFFg sig_type=std_logic lab=P}
C {lab_pin.sym} 1040 1130 0 1 {name=lMPOFFs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1160 0 1 {name=lMPOFFb sig_type=std_logic lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=pVN lab=VN}
C {iopin.sym} 0 -160 0 0 {name=pLX lab=LX}
C {iopin.sym} 0 -120 0 0 {name=pP lab=P}
C {iopin.sym} 0 -80 0 0 {name=pPB lab=PB}
C {iopin.sym} 0 -40 0 0 {name=pVLOW lab=VLOW}
C {iopin.sym} 0 0 0 0 {name=pZ lab=Z}
C {iopin.sym} 0 40 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 120 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 160 0 0 {name=pVBP lab=VBP}
