v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bridge.sym} 380 0 0 0 {name=xbridge}
C {lab_pin.sym} 300 -20 0 0 {name=lxbridge0 sig_type=std_logic lab=VP}
C {lab_pin.sym} 300 20 0 0 {name=lxbridge1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 460 -20 0 1 {name=lxbridge2 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 460 20 0 1 {name=lxbridge3 sig_type=std_logic lab=VSS}
C {power_switch.sym} 680 0 0 0 {name=xswitch}
C {lab_pin.sym} 600 0 0 0 {name=lxswitch0 sig_type=std_logic lab=LX}
C {lab_pin.sym} 600 20 0 0 {name=lxswitch1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 600 40 0 0 {name=lxswitch2 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 60 0 0 {name=lxswitch3 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 600 80 0 0 {name=lxswitch4 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 600 100 0 0 {name=lxswitch5 sig_type=std_logic lab=VSS}
C {lx_clamp.sym} 980 0 0 0 {name=xclamp}
C {lab_pin.sym} 900 0 0 0 {name=lxclamp0 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1060 -20 0 1 {name=lxclamp1 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1060 20 0 1 {name=lxclamp2 sig_type=std_logic lab=VSS}
C {lx_damp.sym} 980 -200 0 0 {name=xdamp}
C {lab_pin.sym} 900 -200 0 0 {name=lxdamp0 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1060 -220 0 1 {name=lxdamp1 sig_type=std_logic lab=VP}
C {bias_ref.sym} 1280 0 0 0 {name=xbias}
C {lab_pin.sym} 1200 0 0 0 {name=lxbias0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 20 0 0 {name=lxbias1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 40 0 0 {name=lxbias2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 60 0 0 {name=lxbias3 sig_type=std_logic lab=VBP}
C {zc_comp.sym} 380 340 0 0 {name=xzc}
C {lab_pin.sym} 300 340 0 0 {name=lxzc0 sig_type=std_logic lab=VP}
C {lab_pin.sym} 300 360 0 0 {name=lxzc1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 300 380 0 0 {name=lxzc2 sig_type=std_logic lab=CP}
C {lab_pin.sym} 300 400 0 0 {name=lxzc3 sig_type=std_logic lab=CN}
C {lab_pin.sym} 300 420 0 0 {name=lxzc4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 440 0 0 {name=lxzc5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 460 0 0 {name=lxzc6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 480 0 0 {name=lxzc7 sig_type=std_logic lab=VBP}
C {flip_pulse.sym} 680 340 0 0 {name=xpulse}
C {lab_pin.sym} 600 340 0 0 {name=lxpulse0 sig_type=std_logic lab=CN}
C {lab_pin.sym} 600 360 0 0 {name=lxpulse1 sig_type=std_logic lab=CP}
C {lab_pin.sym} 600 380 0 0 {name=lxpulse2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 600 400 0 0 {name=lxpulse3 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 600 420 0 0 {name=lxpulse4 sig_type=std_logic lab=Z}
C {lab_pin.sym} 600 440 0 0 {name=lxpulse5 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 460 0 0 {name=lxpulse6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 480 0 0 {name=lxpulse7 sig_type=std_logic lab=PD}
C {lab_pin.sym} 600 500 0 0 {name=lxpulse8 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 600 520 0 0 {name=lxpulse9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 540 0 0 {name=lxpulse10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 560 0 0 {name=lxpulse11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 580 0 0 {name=lxpulse12 sig_type=std_logic lab=VBP}
C {zero_current.sym} 980 340 0 0 {name=xzero}
C {lab_pin.sym} 900 340 0 0 {name=lxzero0 sig_type=std_logic lab=VN}
C {lab_pin.sym} 900 360 0 0 {name=lxzero1 sig_type=std_logic lab=LX}
C {lab_pin.sym} 900 380 0 0 {name=lxzero2 sig_type=std_logic lab=P}
C {lab_pin.sym} 900 400 0 0 {name=lxzero3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 900 420 0 0 {name=lxzero4 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 900 440 0 0 {name=lxzero5 sig_type=std_logic lab=Z}
C {lab_pin.sym} 900 460 0 0 {name=lxzero6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 480 0 0 {name=lxzero7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 500 0 0 {name=lxzero8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 520 0 0 {name=lxzero9 sig_type=std_logic lab=VBP}
C {blanking.sym} 1280 340 0 0 {name=xblank}
C {lab_pin.sym} 1200 340 0 0 {name=lxblank0 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1200 360 0 0 {name=lxblank1 sig_type=std_logic lab=BLANK}
C {lab_pin.sym} 1200 380 0 0 {name=lxblank2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 400 0 0 {name=lxblank3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 420 0 0 {name=lxblank4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 440 0 0 {name=lxblank5 sig_type=std_logic lab=VBP}
C {gate_driver.sym} 380 680 0 0 {name=xdrv}
C {lab_pin.sym} 300 680 0 0 {name=lxdrv0 sig_type=std_logic lab=P}
C {lab_pin.sym} 300 700 0 0 {name=lxdrv1 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 720 0 0 {name=lxdrv2 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 300 740 0 0 {name=lxdrv3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 760 0 0 {name=lxdrv4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 780 0 0 {name=lxdrv5 sig_type=std_logic lab=VBN}
C {inv_hv.sym} 680 680 0 0 {name=xen1}
C {lab_pin.sym} 600 680 0 0 {name=lxen10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 700 0 0 {name=lxen11 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 600 720 0 0 {name=lxen12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 740 0 0 {name=lxen13 sig_type=std_logic lab=VSS}
C {nor2_hv.sym} 980 680 0 0 {name=xen2}
C {lab_pin.sym} 900 680 0 0 {name=lxen20 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 900 700 0 0 {name=lxen21 sig_type=std_logic lab=OV}
C {lab_pin.sym} 900 720 0 0 {name=lxen22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 900 740 0 0 {name=lxen23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 760 0 0 {name=lxen24 sig_type=std_logic lab=VSS}
C {restart.sym} 1280 680 0 0 {name=xrestart}
C {lab_pin.sym} 1200 680 0 0 {name=lxrestart0 sig_type=std_logic lab=P}
C {lab_pin.sym} 1200 700 0 0 {name=lxrestart1 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1200 720 0 0 {name=lxrestart2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 740 0 0 {name=lxrestart3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 760 0 0 {name=lxrestart4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 780 0 0 {name=lxrestart5 sig_type=std_logic lab=VBP}
C {ov_detect.sym} 1580 680 0 0 {name=xov}
C {lab_pin.sym} 1500 680 0 0 {name=lxov0 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1500 700 0 0 {name=lxov1 sig_type=std_logic lab=OV}
C {lab_pin.sym} 1500 720 0 0 {name=lxov2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 740 0 0 {name=lxov3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 760 0 0 {name=lxov4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1500 780 0 0 {name=lxov5 sig_type=std_logic lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=pVP lab=VP}
C {iopin.sym} 0 -160 0 0 {name=pVN lab=VN}
C {iopin.sym} 0 -120 0 0 {name=pLX lab=LX}
C {iopin.sym} 0 -80 0 0 {name=pVRECT lab=VRECT}
C {iopin.sym} 0 -40 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 0 0 0 {name=pVSS lab=VSS}
C {iopin.sym} 0 40 0 0 {name=pEN lab=EN}
