v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MTIMSRC
L=8
W="tcleval([expr \{2.0*$pulse_current/25\}])"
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
C {lab_pin.sym} 320 30 0 1 {name=lMTIMSRCd sig_type=std_logic lab=TIM_S}
C {lab_pin.sym} 280 0 0 0 {name=lMTIMSRCg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMTIMSRCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMTIMSRCb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=MTIMSW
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
C {lab_pin.sym} 560 30 0 1 {name=lMTIMSWd sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 520 0 0 0 {name=lMTIMSWg sig_type=std_logic lab=PB}
C {lab_pin.sym} 560 -30 0 1 {name=lMTIMSWs sig_type=std_logic lab=TIM_S}
C {lab_pin.sym} 560 0 0 1 {name=lMTIMSWb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MTIMDIS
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
C {lab_pin.sym} 800 -30 0 1 {name=lMTIMDISd sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 760 0 0 0 {name=lMTIMDISg sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 30 0 1 {name=lMTIMDISs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=lMTIMDISb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 0 {name=MDNPU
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
C {lab_pin.sym} 1040 30 0 1 {name=lMDNPUd sig_type=std_logic lab=DN_R}
C {lab_pin.sym} 1000 0 0 0 {name=lMDNPUg sig_type=std_logic lab=CN}
C {lab_pin.sym} 1040 -30 0 1 {name=lMDNPUs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=lMDNPUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MDNSW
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
C {lab_pin.sym} 1280 -30 0 1 {name=lMDNSWd sig_type=std_logic lab=DN_R}
C {lab_pin.sym} 1240 0 0 0 {name=lMDNSWg sig_type=std_logic lab=CN}
C {lab_pin.sym} 1280 30 0 1 {name=lMDNSWs sig_type=std_logic lab=DN_K}
C {lab_pin.sym} 1280 0 0 1 {name=lMDNSWb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MDNSK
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
C {lab_pin.sym} 1520 -30 0 1 {name=lMDNSKd sig_type=std_logic lab=DN_K}
C {lab_pin.sym} 1480 0 0 0 {name=lMDNSKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 30 0 1 {name=lMDNSKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=lMDNSKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MDPPU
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
C {lab_pin.sym} 320 190 0 1 {name=lMDPPUd sig_type=std_logic lab=DP_R}
C {lab_pin.sym} 280 160 0 0 {name=lMDPPUg sig_type=std_logic lab=CP}
C {lab_pin.sym} 320 130 0 1 {name=lMDPPUs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 160 0 1 {name=lMDPPUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 160 0 0 {name=MDPSW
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
C {lab_pin.sym} 560 130 0 1 {name=lMDPSWd sig_type=std_logic lab=DP_R}
C {lab_pin.sym} 520 160 0 0 {name=lMDPSWg sig_type=std_logic lab=CP}
C {lab_pin.sym} 560 190 0 1 {name=lMDPSWs sig_type=std_logic lab=DP_K}
C {lab_pin.sym} 560 160 0 1 {name=lMDPSWb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 160 0 0 {name=MDPSK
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
C {lab_pin.sym} 800 130 0 1 {name=lMDPSKd sig_type=std_logic lab=DP_K}
C {lab_pin.sym} 760 160 0 0 {name=lMDPSKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 190 0 1 {name=lMDPSKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=lMDPSKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 160 0 0 {name=MLWPU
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
C {lab_pin.sym} 1040 190 0 1 {name=lMLWPUd sig_type=std_logic lab=LW_R}
C {lab_pin.sym} 1000 160 0 0 {name=lMLWPUg sig_type=std_logic lab=P}
C {lab_pin.sym} 1040 130 0 1 {name=lMLWPUs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 160 0 1 {name=lMLWPUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 160 0 0 {name=MLWSW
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
C {lab_pin.sym} 1280 130 0 1 {name=lMLWSWd sig_type=std_logic lab=LW_R}
C {lab_pin.sym} 1240 160 0 0 {name=lMLWSWg sig_type=std_logic lab=P}
C {lab_pin.sym} 1280 190 0 1 {name=lMLWSWs sig_type=std_logic lab=LW_K}
C {lab_pin.sym} 1280 160 0 1 {name=lMLWSWb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 160 0 0 {name=MLWSK
L=4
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
C {lab_pin.sym} 1520 130 0 1 {name=lMLWSKd sig_type=std_logic lab=LW_K}
C {lab_pin.sym} 1480 160 0 0 {name=lMLWSKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 190 0 1 {name=lMLWSKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 160 0 1 {name=lMLWSKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 360 0 0 {name=CTIM model=cap_mim_m3_1 W="tcleval($pulse_cap_w)" L="tcleval($pulse_cap_w)" MF=1 spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=lCTIMc0 sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 300 390 0 1 {name=lCTIMc1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 360 0 0 {name=CDN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=lCDNc0 sig_type=std_logic lab=DN_R}
C {lab_pin.sym} 540 390 0 1 {name=lCDNc1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 360 0 0 {name=CDP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 330 0 1 {name=lCDPc0 sig_type=std_logic lab=DP_R}
C {lab_pin.sym} 780 390 0 1 {name=lCDPc1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 360 0 0 {name=CLW model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=lCLWc0 sig_type=std_logic lab=LW_R}
C {lab_pin.sym} 1020 390 0 1 {name=lCLWc1 sig_type=std_logic lab=VSS}
C {reader.sym} 380 520 0 0 {name=xtimread}
C {lab_pin.sym} 300 520 0 0 {name=lxtimread0 sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 300 540 0 0 {name=lxtimread1 sig_type=std_logic lab=TIM_OUTB}
C {lab_pin.sym} 300 560 0 0 {name=lxtimread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 580 0 0 {name=lxtimread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 600 0 0 {name=lxtimread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 620 0 0 {name=lxtimread5 sig_type=std_logic lab=VBP}
C {inv_hv.sym} 680 520 0 0 {name=xtiminv}
C {lab_pin.sym} 600 520 0 0 {name=lxtiminv0 sig_type=std_logic lab=TIM_OUTB}
C {lab_pin.sym} 600 540 0 0 {name=lxtiminv1 sig_type=std_logic lab=T}
C {lab_pin.sym} 600 560 0 0 {name=lxtiminv2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 580 0 0 {name=lxtiminv3 sig_type=std_logic lab=VSS}
C {reader.sym} 980 520 0 0 {name=xdnread}
C {lab_pin.sym} 900 520 0 0 {name=lxdnread0 sig_type=std_logic lab=DN_R}
C {lab_pin.sym} 900 540 0 0 {name=lxdnread1 sig_type=std_logic lab=CND}
C {lab_pin.sym} 900 560 0 0 {name=lxdnread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 580 0 0 {name=lxdnread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 600 0 0 {name=lxdnread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 620 0 0 {name=lxdnread5 sig_type=std_logic lab=VBP}
C {reader.sym} 1280 520 0 0 {name=xdpread}
C {lab_pin.sym} 1200 520 0 0 {name=lxdpread0 sig_type=std_logic lab=DP_R}
C {lab_pin.sym} 1200 540 0 0 {name=lxdpread1 sig_type=std_logic lab=CPD}
C {lab_pin.sym} 1200 560 0 0 {name=lxdpread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 580 0 0 {name=lxdpread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 600 0 0 {name=lxdpread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 620 0 0 {name=lxdpread5 sig_type=std_logic lab=VBP}
C {reader.sym} 380 860 0 0 {name=xlwread}
C {lab_pin.sym} 300 860 0 0 {name=lxlwread0 sig_type=std_logic lab=LW_R}
C {lab_pin.sym} 300 880 0 0 {name=lxlwread1 sig_type=std_logic lab=PW}
C {lab_pin.sym} 300 900 0 0 {name=lxlwread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 920 0 0 {name=lxlwread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 940 0 0 {name=lxlwread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 960 0 0 {name=lxlwread5 sig_type=std_logic lab=VBP}
C {inv_hv.sym} 680 860 0 0 {name=xib}
C {lab_pin.sym} 600 860 0 0 {name=lxib0 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 600 880 0 0 {name=lxib1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 600 900 0 0 {name=lxib2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 920 0 0 {name=lxib3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 680 1200 0 0 {name=xicnd}
C {lab_pin.sym} 600 1200 0 0 {name=lxicnd0 sig_type=std_logic lab=CND}
C {lab_pin.sym} 600 1220 0 0 {name=lxicnd1 sig_type=std_logic lab=NCND}
C {lab_pin.sym} 600 1240 0 0 {name=lxicnd2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1260 0 0 {name=lxicnd3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 980 1200 0 0 {name=xicpd}
C {lab_pin.sym} 900 1200 0 0 {name=lxicpd0 sig_type=std_logic lab=CPD}
C {lab_pin.sym} 900 1220 0 0 {name=lxicpd1 sig_type=std_logic lab=NCPD}
C {lab_pin.sym} 900 1240 0 0 {name=lxicpd2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1260 0 0 {name=lxicpd3 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 1280 1200 0 0 {name=xsn}
C {lab_pin.sym} 1200 1200 0 0 {name=lxsn0 sig_type=std_logic lab=NCND}
C {lab_pin.sym} 1200 1220 0 0 {name=lxsn1 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 1200 1240 0 0 {name=lxsn2 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 1200 1260 0 0 {name=lxsn3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1280 0 0 {name=lxsn4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 380 1540 0 0 {name=xsp}
C {lab_pin.sym} 300 1540 0 0 {name=lxsp0 sig_type=std_logic lab=NCPD}
C {lab_pin.sym} 300 1560 0 0 {name=lxsp1 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 300 1580 0 0 {name=lxsp2 sig_type=std_logic lab=SAP}
C {lab_pin.sym} 300 1600 0 0 {name=lxsp3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1620 0 0 {name=lxsp4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 680 1540 0 0 {name=xra}
C {lab_pin.sym} 600 1540 0 0 {name=lxra0 sig_type=std_logic lab=NB}
C {lab_pin.sym} 600 1560 0 0 {name=lxra1 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 1580 0 0 {name=lxra2 sig_type=std_logic lab=RA}
C {lab_pin.sym} 600 1600 0 0 {name=lxra3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1620 0 0 {name=lxra4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 980 1880 0 0 {name=xtn}
C {lab_pin.sym} 900 1880 0 0 {name=lxtn0 sig_type=std_logic lab=ANB}
C {lab_pin.sym} 900 1900 0 0 {name=lxtn1 sig_type=std_logic lab=CN}
C {lab_pin.sym} 900 1920 0 0 {name=lxtn2 sig_type=std_logic lab=TN}
C {lab_pin.sym} 900 1940 0 0 {name=lxtn3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1960 0 0 {name=lxtn4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 1280 1880 0 0 {name=xtp}
C {lab_pin.sym} 1200 1880 0 0 {name=lxtp0 sig_type=std_logic lab=APB}
C {lab_pin.sym} 1200 1900 0 0 {name=lxtp1 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1200 1920 0 0 {name=lxtp2 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1200 1940 0 0 {name=lxtp3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1960 0 0 {name=lxtp4 sig_type=std_logic lab=VSS}
C {nor3_hv.sym} 380 2220 0 0 {name=xu}
C {lab_pin.sym} 300 2220 0 0 {name=lxu0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 300 2240 0 0 {name=lxu1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 300 2260 0 0 {name=lxu2 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 300 2280 0 0 {name=lxu3 sig_type=std_logic lab=U}
C {lab_pin.sym} 300 2300 0 0 {name=lxu4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 2320 0 0 {name=lxu5 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 680 2220 0 0 {name=xie}
C {lab_pin.sym} 600 2220 0 0 {name=lxie0 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 2240 0 0 {name=lxie1 sig_type=std_logic lab=NEN}
C {lab_pin.sym} 600 2260 0 0 {name=lxie2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2280 0 0 {name=lxie3 sig_type=std_logic lab=VSS}
C {nor3_hv.sym} 980 2220 0 0 {name=xf}
C {lab_pin.sym} 900 2220 0 0 {name=lxf0 sig_type=std_logic lab=U}
C {lab_pin.sym} 900 2240 0 0 {name=lxf1 sig_type=std_logic lab=NEN}
C {lab_pin.sym} 900 2260 0 0 {name=lxf2 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 900 2280 0 0 {name=lxf3 sig_type=std_logic lab=F}
C {lab_pin.sym} 900 2300 0 0 {name=lxf4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2320 0 0 {name=lxf5 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 680 2560 0 0 {name=xipb}
C {lab_pin.sym} 600 2560 0 0 {name=lxipb0 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 2580 0 0 {name=lxipb1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 2600 0 0 {name=lxipb2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2620 0 0 {name=lxipb3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 980 2560 0 0 {name=xpd}
C {lab_pin.sym} 900 2560 0 0 {name=lxpd0 sig_type=std_logic lab=PB}
C {lab_pin.sym} 900 2580 0 0 {name=lxpd1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 900 2600 0 0 {name=lxpd2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2620 0 0 {name=lxpd3 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 1280 2560 0 0 {name=xx1}
C {lab_pin.sym} 1200 2560 0 0 {name=lxx10 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1200 2580 0 0 {name=lxx11 sig_type=std_logic lab=ZEND}
C {lab_pin.sym} 1200 2600 0 0 {name=lxx12 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1200 2620 0 0 {name=lxx13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2640 0 0 {name=lxx14 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 380 2900 0 0 {name=xx2}
C {lab_pin.sym} 300 2900 0 0 {name=lxx20 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 2920 0 0 {name=lxx21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 2940 0 0 {name=lxx22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 300 2960 0 0 {name=lxx23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 2980 0 0 {name=lxx24 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 680 2900 0 0 {name=xx3}
C {lab_pin.sym} 600 2900 0 0 {name=lxx30 sig_type=std_logic lab=ZEND}
C {lab_pin.sym} 600 2920 0 0 {name=lxx31 sig_type=std_logic lab=X1}
C {lab_pin.sym} 600 2940 0 0 {name=lxx32 sig_type=std_logic lab=X3}
C {lab_pin.sym} 600 2960 0 0 {name=lxx33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2980 0 0 {name=lxx34 sig_type=std_logic lab=VSS}
C {nand2_hv.sym} 980 2900 0 0 {name=xx4}
C {lab_pin.sym} 900 2900 0 0 {name=lxx40 sig_type=std_logic lab=X2}
C {lab_pin.sym} 900 2920 0 0 {name=lxx41 sig_type=std_logic lab=X3}
C {lab_pin.sym} 900 2940 0 0 {name=lxx42 sig_type=std_logic lab=XO}
C {lab_pin.sym} 900 2960 0 0 {name=lxx43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2980 0 0 {name=lxx44 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 1280 2900 0 0 {name=xpwi}
C {lab_pin.sym} 1200 2900 0 0 {name=lxpwi0 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1200 2920 0 0 {name=lxpwi1 sig_type=std_logic lab=PWB}
C {lab_pin.sym} 1200 2940 0 0 {name=lxpwi2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2960 0 0 {name=lxpwi3 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 380 3240 0 0 {name=xz}
C {lab_pin.sym} 300 3240 0 0 {name=lxz0 sig_type=std_logic lab=XO}
C {lab_pin.sym} 300 3260 0 0 {name=lxz1 sig_type=std_logic lab=PWB}
C {lab_pin.sym} 300 3280 0 0 {name=lxz2 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 300 3300 0 0 {name=lxz3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 3320 0 0 {name=lxz4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 680 3240 0 0 {name=xe}
C {lab_pin.sym} 600 3240 0 0 {name=lxe0 sig_type=std_logic lab=T}
C {lab_pin.sym} 600 3260 0 0 {name=lxe1 sig_type=std_logic lab=ZCD}
C {lab_pin.sym} 600 3280 0 0 {name=lxe2 sig_type=std_logic lab=NE}
C {lab_pin.sym} 600 3300 0 0 {name=lxe3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3320 0 0 {name=lxe4 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 980 3240 0 0 {name=xie2}
C {lab_pin.sym} 900 3240 0 0 {name=lxie20 sig_type=std_logic lab=NE}
C {lab_pin.sym} 900 3260 0 0 {name=lxie21 sig_type=std_logic lab=E}
C {lab_pin.sym} 900 3280 0 0 {name=lxie22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 3300 0 0 {name=lxie23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 3760 0 0 {name=MZDU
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
C {lab_pin.sym} 1040 3790 0 1 {name=lMZDUd sig_type=std_logic lab=ZD_R}
C {lab_pin.sym} 1000 3760 0 0 {name=lMZDUg sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1040 3730 0 1 {name=lMZDUs sig_type=std_logic lab=ZD_U}
C {lab_pin.sym} 1040 3760 0 1 {name=lMZDUb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 3760 0 0 {name=MZDS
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
C {lab_pin.sym} 1280 3730 0 1 {name=lMZDSd sig_type=std_logic lab=ZD_R}
C {lab_pin.sym} 1240 3760 0 0 {name=lMZDSg sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1280 3790 0 1 {name=lMZDSs sig_type=std_logic lab=ZD_K}
C {lab_pin.sym} 1280 3760 0 1 {name=lMZDSb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 3760 0 0 {name=MZDK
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
C {lab_pin.sym} 1520 3730 0 1 {name=lMZDKd sig_type=std_logic lab=ZD_K}
C {lab_pin.sym} 1480 3760 0 0 {name=lMZDKg sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 3790 0 1 {name=lMZDKs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3760 0 1 {name=lMZDKb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3960 0 0 {name=CZD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 3930 0 1 {name=lCZDc0 sig_type=std_logic lab=ZD_R}
C {lab_pin.sym} 1020 3990 0 1 {name=lCZDc1 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 1280 6500 0 0 {name=xzdi}
C {lab_pin.sym} 1200 6500 0 0 {name=lxzdi0 sig_type=std_logic lab=ZD_R}
C {lab_pin.sym} 1200 6520 0 0 {name=lxzdi1 sig_type=std_logic lab=ZCD}
C {lab_pin.sym} 1200 6540 0 0 {name=lxzdi2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 6560 0 0 {name=lxzdi3 sig_type=std_logic lab=VSS}
C {inv_hv.sym} 380 4300 0 0 {name=xzi}
C {lab_pin.sym} 300 4300 0 0 {name=lxzi0 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 4320 0 0 {name=lxzi1 sig_type=std_logic lab=ZI}
C {lab_pin.sym} 300 4340 0 0 {name=lxzi2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 4360 0 0 {name=lxzi3 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 680 4300 0 0 {name=xds}
C {lab_pin.sym} 600 4300 0 0 {name=lxds0 sig_type=std_logic lab=Z}
C {lab_pin.sym} 600 4320 0 0 {name=lxds1 sig_type=std_logic lab=PW}
C {lab_pin.sym} 600 4340 0 0 {name=lxds2 sig_type=std_logic lab=DS}
C {lab_pin.sym} 600 4360 0 0 {name=lxds3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 4380 0 0 {name=lxds4 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 980 4300 0 0 {name=xdr}
C {lab_pin.sym} 900 4300 0 0 {name=lxdr0 sig_type=std_logic lab=ZI}
C {lab_pin.sym} 900 4320 0 0 {name=lxdr1 sig_type=std_logic lab=PW}
C {lab_pin.sym} 900 4340 0 0 {name=lxdr2 sig_type=std_logic lab=DR}
C {lab_pin.sym} 900 4360 0 0 {name=lxdr3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 4380 0 0 {name=lxdr4 sig_type=std_logic lab=VSS}
C {sr_hold.sym} 1280 4300 0 0 {name=xdir}
C {lab_pin.sym} 1200 4300 0 0 {name=lxdir0 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1200 4320 0 0 {name=lxdir1 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1200 4340 0 0 {name=lxdir2 sig_type=std_logic lab=ZEND}
C {lab_pin.sym} 1200 4360 0 0 {name=lxdir3 sig_type=std_logic lab=ZENDB}
C {lab_pin.sym} 1200 4380 0 0 {name=lxdir4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 4400 0 0 {name=lxdir5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 4420 0 0 {name=lxdir6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 4440 0 0 {name=lxdir7 sig_type=std_logic lab=VBP}
T {The end-sense latch holds the inverse of Z from the end of the least width, so a pulse ends} 300 4200 0 0 0.3 0.3 {}
T {when Z changes, in whichever direction the flip runs.} 300 4230 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=pCN lab=CN}
C {iopin.sym} 0 -160 0 0 {name=pCP lab=CP}
C {iopin.sym} 0 -120 0 0 {name=pEN lab=EN}
C {iopin.sym} 0 -80 0 0 {name=pBLANK lab=BLANK}
C {iopin.sym} 0 -40 0 0 {name=pZ lab=Z}
C {iopin.sym} 0 0 0 0 {name=pP lab=P}
C {iopin.sym} 0 40 0 0 {name=pPB lab=PB}
C {iopin.sym} 0 80 0 0 {name=pPD lab=PD}
C {iopin.sym} 0 120 0 0 {name=pKICK lab=KICK}
C {iopin.sym} 0 160 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 240 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 280 0 0 {name=pVBP lab=VBP}
C {sr_hold.sym} 980 1540 0 0 {name=xan}
C {lab_pin.sym} 900 1540 0 0 {name=lxan0 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 900 1560 0 0 {name=lxan1 sig_type=std_logic lab=RA}
C {lab_pin.sym} 900 1580 0 0 {name=lxan2 sig_type=std_logic lab=AN}
C {lab_pin.sym} 900 1600 0 0 {name=lxan3 sig_type=std_logic lab=ANB}
C {lab_pin.sym} 900 1620 0 0 {name=lxan4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1640 0 0 {name=lxan5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1660 0 0 {name=lxan6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 1680 0 0 {name=lxan7 sig_type=std_logic lab=VBP}
C {sr_hold.sym} 380 1880 0 0 {name=xap}
C {lab_pin.sym} 300 1880 0 0 {name=lxap0 sig_type=std_logic lab=SAP}
C {lab_pin.sym} 300 1900 0 0 {name=lxap1 sig_type=std_logic lab=RA}
C {lab_pin.sym} 300 1920 0 0 {name=lxap2 sig_type=std_logic lab=AP}
C {lab_pin.sym} 300 1940 0 0 {name=lxap3 sig_type=std_logic lab=APB}
C {lab_pin.sym} 300 1960 0 0 {name=lxap4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1980 0 0 {name=lxap5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 2000 0 0 {name=lxap6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 2020 0 0 {name=lxap7 sig_type=std_logic lab=VBP}
C {sr_hold.sym} 1280 2220 0 0 {name=xp}
C {lab_pin.sym} 1200 2220 0 0 {name=lxp0 sig_type=std_logic lab=F}
C {lab_pin.sym} 1200 2240 0 0 {name=lxp1 sig_type=std_logic lab=E}
C {lab_pin.sym} 1200 2260 0 0 {name=lxp2 sig_type=std_logic lab=P}
C {lab_pin.sym} 1200 2280 0 0 {name=lxp3 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1200 2300 0 0 {name=lxp4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2320 0 0 {name=lxp5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 2340 0 0 {name=lxp6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 2360 0 0 {name=lxp7 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 3760 0 0 {name=MZDE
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
C {lab_pin.sym} 1760 3790 0 1 {name=lMZDEd sig_type=std_logic lab=ZD_U}
C {lab_pin.sym} 1720 3760 0 0 {name=lMZDEg sig_type=std_logic lab=PB}
C {lab_pin.sym} 1760 3730 0 1 {name=lMZDEs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 3760 0 1 {name=lMZDEb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 3760 0 0 {name=MZDH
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
C {lab_pin.sym} 2000 3790 0 1 {name=lMZDHd sig_type=std_logic lab=ZD_R}
C {lab_pin.sym} 1960 3760 0 0 {name=lMZDHg sig_type=std_logic lab=PBLN}
C {lab_pin.sym} 2000 3730 0 1 {name=lMZDHs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 3760 0 1 {name=lMZDHb sig_type=std_logic lab=VDD}
T {The deglitch resets through ZC only while the pulse runs. After it, ZD_R is pulled up once PBL is high,} 1020 3560 0 0 0.3 0.3 {}
T {so E holds until the pulse latch has reset whole.} 1020 3590 0 0 0.3 0.3 {}
C {inv_hv.sym} 1680 6500 0 0 {name=xpbli}
C {lab_pin.sym} 1600 6500 0 0 {name=lxpbli0 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1600 6520 0 0 {name=lxpbli1 sig_type=std_logic lab=PBLN}
C {lab_pin.sym} 1600 6540 0 0 {name=lxpbli2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 6560 0 0 {name=lxpbli3 sig_type=std_logic lab=VSS}
