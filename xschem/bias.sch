v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VMID}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {IBIAS sinks 5 uA from the pump, set by VDD - Vgs over Rref. VMID floats high while EN is low.} -400 -400 0 0 0.25 0.25 {}
T {ENABLE} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Menable_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=enable_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {static} -30 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Menable_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=enable_b}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
T {CURRENT REFERENCE} -40 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mref_switch L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=ref_top}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=enable_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 lab=VDD}
T {small drop at 5 uA} -30 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 60 0 0 {name=Rref W=0.69 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l13 lab=ref_top}
C {devices/lab_pin.sym} 300 90 0 1 {name=l14 lab=ref_n}
C {devices/lab_pin.sym} 280 60 0 0 {name=l15 lab=VSS}
T {5 uA, same material as the pump resistor} 270 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Mref_diode L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l16 lab=ref_n}
C {devices/lab_pin.sym} 580 60 0 0 {name=l17 lab=ref_n}
C {devices/lab_pin.sym} 620 90 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l19 lab=VSS}
T {unit, long for matching} 570 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=ref_n}
C {devices/lab_pin.sym} 880 60 0 0 {name=l21 lab=enable_b}
C {devices/lab_pin.sym} 920 90 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 920 60 0 1 {name=l23 lab=VSS}
T {EN low turns every mirror off} 870 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mibias L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l24 lab=IBIAS}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l25 lab=ref_n}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l27 lab=VSS}
T {one unit, 5 uA to the pump} 1170 105 0 0 0.15 0.15 {}
T {MID-RAIL REFERENCE} -40 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Mdivider_top_switch L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l28 lab=divider_top}
C {devices/lab_pin.sym} -20 320 0 0 {name=l29 lab=enable_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l31 lab=VDD}
T {W 10 and 2 give equal drops at 6 uA} -30 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 320 0 0 {name=Rdivider_top W=0.69 L=50 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 1 {name=l32 lab=divider_top}
C {devices/lab_pin.sym} 300 350 0 1 {name=l33 lab=vref_mid}
C {devices/lab_pin.sym} 280 320 0 0 {name=l34 lab=VSS}
T {equal halves set VDD/2} 270 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 320 0 0 {name=Rdivider_bottom W=0.69 L=50 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 290 0 1 {name=l35 lab=vref_mid}
C {devices/lab_pin.sym} 600 350 0 1 {name=l36 lab=divider_bottom}
C {devices/lab_pin.sym} 580 320 0 0 {name=l37 lab=VSS}
T {equal halves set VDD/2} 570 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=Mdivider_bottom_switch L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l38 lab=divider_bottom}
C {devices/lab_pin.sym} 880 320 0 0 {name=l39 lab=EN}
C {devices/lab_pin.sym} 920 350 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 320 0 1 {name=l41 lab=VSS}
T {W 10 and 2 give equal drops at 6 uA} 870 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=Cref_filter model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l42 lab=vref_mid}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l43 lab=VSS}
T {0.2 pF filters the divider} 1170 365 0 0 0.15 0.15 {}
T {VMID BUFFER} -40 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=Mtail L=2 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l101 lab=tail}
C {devices/lab_pin.sym} -20 580 0 0 {name=l102 lab=ref_n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 20 580 0 1 {name=l104 lab=VSS}
T {8 units, 40 uA} -30 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 580 0 0 {name=Min_feedback L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 1 {name=l105 lab=feedback_side}
C {devices/lab_pin.sym} 280 580 0 0 {name=l106 lab=VMID}
C {devices/lab_pin.sym} 320 610 0 1 {name=l107 lab=tail}
C {devices/lab_pin.sym} 320 580 0 1 {name=l108 lab=VSS}
T {lvt for tail headroom, wide for gm} 270 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 580 0 0 {name=Min_ref L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l109 lab=ref_side}
C {devices/lab_pin.sym} 580 580 0 0 {name=l110 lab=vref_mid}
C {devices/lab_pin.sym} 620 610 0 1 {name=l111 lab=tail}
C {devices/lab_pin.sym} 620 580 0 1 {name=l112 lab=VSS}
T {lvt for tail headroom, wide for gm} 570 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 580 0 0 {name=Mload_ref L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 880 580 0 0 {name=l114 lab=ref_side}
C {devices/lab_pin.sym} 920 610 0 1 {name=l115 lab=ref_side}
C {devices/lab_pin.sym} 920 580 0 1 {name=l116 lab=VDD}
T {one unit of the source} 870 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 580 0 0 {name=Mload_feedback L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l118 lab=feedback_side}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l119 lab=feedback_side}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l120 lab=VDD}
T {one unit of the copy} 1170 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 580 0 0 {name=Mcopy L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l122 lab=feedback_side}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l123 lab=sink_gate}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l124 lab=VDD}
T {unit copy to the sink mirror} 1470 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 580 0 0 {name=Msink_diode L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l125 lab=sink_gate}
C {devices/lab_pin.sym} 1780 580 0 0 {name=l126 lab=sink_gate}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l128 lab=VSS}
T {one unit of the sink} 1770 625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=Msource L=1 W=4 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=ref_side}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VMID}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VDD}
T {gain 6, 120 uA} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Msink L=1 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l133 lab=VMID}
C {devices/lab_pin.sym} 280 800 0 0 {name=l134 lab=sink_gate}
C {devices/lab_pin.sym} 320 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l136 lab=VSS}
T {gain 6, 120 uA} 270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cdecap model=cap_mim_m3_1 W=25 L=25 MF=48 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l137 lab=VMID}
C {devices/lab_pin.sym} 600 830 0 1 {name=l138 lab=VSS}
T {61 pF carries the pump pulses, the buffer only sets DC} 570 845 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 960 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1060 0 0 {name=Cwire_vmid value=10f m=1}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l203 lab=VMID}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l204 lab=VSS}
T {wire estimate to the pump} -30 1105 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1060 0 0 {name=Cwire_ibias value=2f m=1}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l205 lab=IBIAS}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l206 lab=VSS}
T {wire estimate to the pump} 270 1105 0 0 0.15 0.15 {}
