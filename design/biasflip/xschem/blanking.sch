v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MTIMSRC
L=8
W="tcleval([expr \{2.0*$blanking_current/25\}])"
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
C {lab_pin.sym} 320 30 0 1 {name=lMTIMSRCd sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 280 0 0 0 {name=lMTIMSRCg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=lMTIMSRCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=lMTIMSRCb sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 760 0 0 0 {name=lMTIMDISg sig_type=std_logic lab=P}
C {lab_pin.sym} 800 30 0 1 {name=lMTIMDISs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=lMTIMDISb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CTIM model=cap_mim_m3_1 W="tcleval($blanking_cap_w)" L="tcleval($blanking_cap_w)" MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=lCTIMc0 sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 300 230 0 1 {name=lCTIMc1 sig_type=std_logic lab=VSS}
C {reader.sym} 380 360 0 0 {name=xtimread}
C {lab_pin.sym} 300 360 0 0 {name=lxtimread0 sig_type=std_logic lab=TIM_R}
C {lab_pin.sym} 300 380 0 0 {name=lxtimread1 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 300 400 0 0 {name=lxtimread2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 420 0 0 {name=lxtimread3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 440 0 0 {name=lxtimread4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 460 0 0 {name=lxtimread5 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pP lab=P}
C {iopin.sym} 0 -160 0 0 {name=pBLANK lab=BLANK}
C {iopin.sym} 0 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 0 0 0 {name=pVBP lab=VBP}
