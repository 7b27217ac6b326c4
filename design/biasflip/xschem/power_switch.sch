v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {flip_switch.sym} 300 0 0 0 {name=xswitch}
C {lab_pin.sym} 220 0 0 0 {name=ls0 sig_type=std_logic lab=LX}
C {lab_pin.sym} 220 20 0 0 {name=ls1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 40 0 0 {name=ls2 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 60 0 0 {name=ls3 sig_type=std_logic lab=VLOW}
C {body_select.sym} 300 200 0 0 {name=xselect}
C {lab_pin.sym} 220 200 0 0 {name=lb0 sig_type=std_logic lab=LX}
C {lab_pin.sym} 220 220 0 0 {name=lb1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 240 0 0 {name=lb2 sig_type=std_logic lab=VLOW}
C {iopin.sym} 0 -200 0 0 {name=pLX lab=LX}
C {iopin.sym} 0 -160 0 0 {name=pVN lab=VN}
C {iopin.sym} 0 -120 0 0 {name=pG lab=G}
C {iopin.sym} 0 -80 0 0 {name=pVLOW lab=VLOW}
C {iopin.sym} 0 -40 0 0 {name=pVRECT lab=VRECT}
C {iopin.sym} 0 0 0 0 {name=pVSS lab=VSS}
