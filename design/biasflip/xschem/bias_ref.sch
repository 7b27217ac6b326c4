v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MN1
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
C {lab_pin.sym} 320 -30 0 1 {name=lMN1d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 0 0 0 {name=lMN1g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 30 0 1 {name=lMN1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=lMN1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 0 0 0 {name=MN2
L=4
W=16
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
C {lab_pin.sym} 560 -30 0 1 {name=lMN2d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 0 0 0 {name=lMN2g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 30 0 1 {name=lMN2s sig_type=std_logic lab=RS}
C {lab_pin.sym} 560 0 0 1 {name=lMN2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MP1
L=8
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
C {lab_pin.sym} 800 30 0 1 {name=lMP1d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 760 0 0 0 {name=lMP1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -30 0 1 {name=lMP1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=lMP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 0 {name=MP2
L=8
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
C {lab_pin.sym} 1040 30 0 1 {name=lMP2d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 0 0 0 {name=lMP2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 -30 0 1 {name=lMP2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=lMP2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MS
L=20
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
C {lab_pin.sym} 1280 -30 0 1 {name=lMSd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=lMSg sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 30 0 1 {name=lMSs sig_type=std_logic lab=SM}
C {lab_pin.sym} 1280 0 0 1 {name=lMSb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MD
L=20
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
C {lab_pin.sym} 1520 -30 0 1 {name=lMDd sig_type=std_logic lab=SM}
C {lab_pin.sym} 1480 0 0 0 {name=lMDg sig_type=std_logic lab=SM}
C {lab_pin.sym} 1520 30 0 1 {name=lMDs sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 0 0 1 {name=lMDb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 200 0 0 {name=R1
L=635
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 300 170 0 1 {name=lR1p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 230 0 1 {name=lR1m sig_type=std_logic lab=RS}
C {lab_pin.sym} 280 200 0 0 {name=lR1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=CBN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=lCBNc0 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1760 230 0 1 {name=lCBNc1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CBP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=lCBPc0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 230 0 1 {name=lCBPc1 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -160 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 -120 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 -80 0 0 {name=pVBP lab=VBP}
