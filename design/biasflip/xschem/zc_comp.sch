v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {zc_side.sym} 380 0 0 0 {name=xsp replica_w="tcleval($replica_p_w)" replica_l="tcleval($replica_p_l)"}
C {lab_pin.sym} 300 0 0 0 {name=lxsp0 sig_type=std_logic lab=VP}
C {lab_pin.sym} 300 20 0 0 {name=lxsp1 sig_type=std_logic lab=CP}
C {lab_pin.sym} 300 40 0 0 {name=lxsp2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 60 0 0 {name=lxsp3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 80 0 0 {name=lxsp4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 100 0 0 {name=lxsp5 sig_type=std_logic lab=VBP}
C {zc_side.sym} 680 0 0 0 {name=xsn replica_w="tcleval($replica_n_w)" replica_l="tcleval($replica_n_l)"}
C {lab_pin.sym} 600 0 0 0 {name=lxsn0 sig_type=std_logic lab=VN}
C {lab_pin.sym} 600 20 0 0 {name=lxsn1 sig_type=std_logic lab=CN}
C {lab_pin.sym} 600 40 0 0 {name=lxsn2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 60 0 0 {name=lxsn3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 80 0 0 {name=lxsn4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 100 0 0 {name=lxsn5 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pVP lab=VP}
C {iopin.sym} 0 -160 0 0 {name=pVN lab=VN}
C {iopin.sym} 0 -120 0 0 {name=pCP lab=CP}
C {iopin.sym} 0 -80 0 0 {name=pCN lab=CN}
C {iopin.sym} 0 -40 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 0 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 40 0 0 {name=pVBN lab=VBN}
C {iopin.sym} 0 80 0 0 {name=pVBP lab=VBP}
