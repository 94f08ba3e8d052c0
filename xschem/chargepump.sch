v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=DNB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=T3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=EN}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=HOLD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=IBIAS}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VP}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VMID}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VSS}
T {The bias block sinks 5 uA from IBIAS, set by VDD - Vgs over an xhigh_po resistor, so that Icp R holds over corners.} -400 -400 0 0 0.25 0.25 {}
T {UP sources Icp into VP and DN sinks it. While off, each current is steered into VMID.} -400 -440 0 0 0.25 0.25 {}
T {The sources run whenever IBIAS flows. With EN low both currents are parked in VMID ahead of the switches, so enabling the pump leaves the current into VMID unchanged.} -400 -480 0 0 0.25 0.25 {}
T {CONTROL INVERTERS} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mtrim0_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=trim0_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=T0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {static trim} -30 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mtrim0_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=trim0_b}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=T0}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mtrim1_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l9 lab=trim1_b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=T1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mtrim1_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l13 lab=trim1_b}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l14 lab=T1}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mtrim2_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l17 lab=trim2_b}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l18 lab=T2}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mtrim2_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l21 lab=trim2_b}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l22 lab=T2}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mtrim3_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l25 lab=trim3_b}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l26 lab=T3}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=Mtrim3_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l29 lab=trim3_b}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l30 lab=T3}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=Menable_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l33 lab=enable_b}
C {devices/lab_pin.sym} -20 20 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 20 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=Menable_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l37 lab=enable_b}
C {devices/lab_pin.sym} 280 20 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 320 50 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 20 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=Mhold_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 50 0 1 {name=l41 lab=hold_b}
C {devices/lab_pin.sym} 580 20 0 0 {name=l42 lab=HOLD}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 20 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=Mhold_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l45 lab=hold_b}
C {devices/lab_pin.sym} 880 20 0 0 {name=l46 lab=HOLD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 20 0 1 {name=l48 lab=VSS}
T {TRIM DAC} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 280 0 0 {name=Mdac_ref L=2 W=1 nf=1 mult=48 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l49 lab=IBIAS}
C {devices/lab_pin.sym} -20 280 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l52 lab=VDD}
T {48 units take IBIAS} -30 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 280 0 0 {name=Mdac_base L=2 W=1 nf=1 mult=15 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 1 {name=l53 lab=dac_base}
C {devices/lab_pin.sym} 280 280 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 320 280 0 1 {name=l56 lab=VDD}
T {15 units set 25 uA} 270 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=Mdac_base_sw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 1 {name=l57 lab=bias_n}
C {devices/lab_pin.sym} 580 280 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l59 lab=dac_base}
C {devices/lab_pin.sym} 620 280 0 1 {name=l60 lab=VDD}
T {always on, matches the bit switch drop} 570 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 280 0 0 {name=Mdac_bit0 L=2 W=1 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 1 {name=l61 lab=dac_bit0}
C {devices/lab_pin.sym} 880 280 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 920 250 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 920 280 0 1 {name=l64 lab=VDD}
T {7 units a step, 11.7 uA out} 870 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=Mdac_bit0_sw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l65 lab=bias_n}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l66 lab=trim0_b}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l67 lab=dac_bit0}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 280 0 0 {name=Mdac_bit1 L=2 W=1 nf=1 mult=14 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l69 lab=dac_bit1}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l72 lab=VDD}
T {binary weight} 1470 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=Mdac_bit1_sw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l73 lab=bias_n}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l74 lab=trim1_b}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l75 lab=dac_bit1}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 280 0 0 {name=Mdac_bit2 L=2 W=1 nf=1 mult=28 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l77 lab=dac_bit2}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l78 lab=IBIAS}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l80 lab=VDD}
T {binary weight} 2070 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mdac_bit2_sw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l81 lab=bias_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l82 lab=trim2_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l83 lab=dac_bit2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=Mdac_bit3 L=2 W=1 nf=1 mult=56 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l85 lab=dac_bit3}
C {devices/lab_pin.sym} 280 500 0 0 {name=l86 lab=IBIAS}
C {devices/lab_pin.sym} 320 470 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 320 500 0 1 {name=l88 lab=VDD}
T {binary weight} 270 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mdac_bit3_sw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l89 lab=bias_n}
C {devices/lab_pin.sym} 580 500 0 0 {name=l90 lab=trim3_b}
C {devices/lab_pin.sym} 620 470 0 1 {name=l91 lab=dac_bit3}
C {devices/lab_pin.sym} 620 500 0 1 {name=l92 lab=VDD}
T {MIRROR BIAS} -40 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=Mref_n_top L=1 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l97 lab=bias_n}
C {devices/lab_pin.sym} -20 760 0 0 {name=l98 lab=bias_n}
C {devices/lab_pin.sym} 20 790 0 1 {name=l99 lab=Mref_n_mid}
C {devices/lab_pin.sym} 20 760 0 1 {name=l100 lab=VSS}
T {one unit of the DN sink} -30 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=Mref_n_bottom L=1 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l101 lab=Mref_n_mid}
C {devices/lab_pin.sym} 280 760 0 0 {name=l102 lab=bias_n}
C {devices/lab_pin.sym} 320 790 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 760 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=Mref_copy_top L=1 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l105 lab=bias_p}
C {devices/lab_pin.sym} 580 760 0 0 {name=l106 lab=bias_n}
C {devices/lab_pin.sym} 620 790 0 1 {name=l107 lab=Mref_copy_mid}
C {devices/lab_pin.sym} 620 760 0 1 {name=l108 lab=VSS}
T {one unit of the DN sink} 570 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=Mref_copy_bottom L=1 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l109 lab=Mref_copy_mid}
C {devices/lab_pin.sym} 880 760 0 0 {name=l110 lab=bias_n}
C {devices/lab_pin.sym} 920 790 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 920 760 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 760 0 0 {name=Mref_p_top L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l113 lab=bias_p}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l114 lab=bias_p}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l115 lab=Mref_p_mid}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l116 lab=VDD}
T {one unit of the UP source} 1170 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 760 0 0 {name=Mref_p_bottom L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l117 lab=Mref_p_mid}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l118 lab=bias_p}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l120 lab=VDD}
T {CURRENT STEERING} -40 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1020 0 0 {name=Mup_source_top L=1 W=5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l129 lab=up_raw}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l130 lab=bias_p}
C {devices/lab_pin.sym} 20 990 0 1 {name=l131 lab=Mup_source_mid}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l132 lab=VDD}
T {16 units, lvt for headroom} -30 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1020 0 0 {name=Mup_source_bottom L=1 W=5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l133 lab=Mup_source_mid}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l134 lab=bias_p}
C {devices/lab_pin.sym} 320 990 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=Mup_on L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l137 lab=VP}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l138 lab=UPB}
C {devices/lab_pin.sym} 620 990 0 1 {name=l139 lab=up_source}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l140 lab=VDD}
T {small drop at 200 uA} 570 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1020 0 0 {name=Mup_off L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l141 lab=VMID}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l142 lab=UP}
C {devices/lab_pin.sym} 920 990 0 1 {name=l143 lab=up_source}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l144 lab=VDD}
T {steers to VMID while UP is low} 870 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=Mdn_sink_top L=1 W=2.4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l145 lab=dn_raw}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l146 lab=bias_n}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l147 lab=Mdn_sink_mid}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l148 lab=VSS}
T {16 units} 1170 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1020 0 0 {name=Mdn_sink_bottom L=1 W=2.4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l149 lab=Mdn_sink_mid}
C {devices/lab_pin.sym} 1480 1020 0 0 {name=l150 lab=bias_n}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=Mdn_on L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l153 lab=VP}
C {devices/lab_pin.sym} 1780 1020 0 0 {name=l154 lab=DN}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l155 lab=dn_sink}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l156 lab=VSS}
T {small drop at 200 uA} 1770 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1020 0 0 {name=Mdn_off L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l157 lab=VMID}
C {devices/lab_pin.sym} 2080 1020 0 0 {name=l158 lab=DNB}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l159 lab=dn_sink}
C {devices/lab_pin.sym} 2120 1020 0 1 {name=l160 lab=VSS}
T {steers from VMID while DN is low} 2070 1065 0 0 0.15 0.15 {}
T {HOLD SWITCH} -40 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=Mhold_pass_n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l161 lab=VP}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l162 lab=HOLD}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l163 lab=VMID}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l164 lab=VSS}
T {lvt, with the pfet about 400 Ohm at mid-rail} -30 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1280 0 0 {name=Mhold_pass_p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l165 lab=VP}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l166 lab=hold_b}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l167 lab=VMID}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l168 lab=VDD}
T {lvt, shortest lvt length} 270 1325 0 0 0.15 0.15 {}
T {FILTER} -40 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1540 0 0 {name=Rfilter W=1.41 L=2.3 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l169 lab=VP}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l170 lab=VMID}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l171 lab=VSS}
T {3.4 kOhm at typical} -30 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1540 0 0 {name=Cripple model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1510 0 1 {name=l172 lab=VP}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l173 lab=VSS}
T {0.5 pF, RC under 3 ns} 270 1585 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1540 0 0 {name=Cwire value=5f m=1}
C {devices/lab_pin.sym} 600 1510 0 1 {name=l174 lab=VP}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l175 lab=VSS}
T {wire estimate, VP to the DCO} 570 1585 0 0 0.15 0.15 {}
T {ENABLE STEERING} -40 1700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mup_enable L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l301 lab=up_raw}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l302 lab=enable_b}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l303 lab=up_source}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l304 lab=VDD}
T {wide, 60 mV at 255 uA keeps the source saturated} -30 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=Mup_park L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l305 lab=up_raw}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l306 lab=EN}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l307 lab=VMID}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l308 lab=VDD}
T {drop matches the enabled path, no step at EN} 270 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Mdn_enable L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l309 lab=dn_sink}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l310 lab=EN}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l311 lab=dn_raw}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l312 lab=VSS}
T {small drop at 260 uA} 570 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=Mdn_park L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l313 lab=VMID}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l314 lab=enable_b}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l315 lab=dn_raw}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l316 lab=VSS}
T {drop matches the enabled path} 870 1845 0 0 0.15 0.15 {}
