v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vco_buffer: one output side} -120 -720 0 0 0.4 0.4 {}
T {BUF_EN inverter} 60 -620 0 0 0.3 0.3 {}
T {long L keeps the inverter's off leakage
in the pA range at ff_hot} 40 -240 0 0 0.2 0.2 {}
T {gate bias, about 0.83 VDD} 340 -620 0 0 0.3 0.3 {}
T {L=0.5 switch: a 0.15 um device
leaks about 0.2 uA at ff_hot} 440 -580 0 0 0.2 0.2 {}
T {R1 + switch 27.6k, R2 134k:
1.34 V at 1.62 V, Thevenin 23k.
Gate RC about 4 ns with C1, so the
bias settles well inside 20 ns} 440 -380 0 0 0.2 0.2 {}
T {150 fF: 94% of the tank swing
reaches the gate, 12 fF at IN.
Bottom plate (c1) on the tank} 620 -380 0 0 0.2 0.2 {}
T {follower} 780 -620 0 0 0.3 0.3 {}
T {LVT at W=20, gm/Id about 14
at 0.3 mA, source near 0.53 V
at ss_cold} 860 -560 0 0 0.2 0.2 {}
T {enable switch, under 40 mV drop at 0.3 mA} 860 -410 0 0 0.2 0.2 {}
T {12 unit sinks of 25 uA, 0.3 mA} 860 -230 0 0 0.2 0.2 {}
T {0.3 pF into 40 fF passes 88%,
bottom plate (c1) on the follower} 1060 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -520 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -100 -480 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -100 -440 0 0 {name=p5 lab=BUF_EN}
C {devices/iopin.sym} -100 -400 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -100 -360 0 0 {name=p7 lab=VBNC}
C {sky130_fd_pr/pfet_01v8.sym} 120 -420 0 0 {name=M1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l2 sig_type=std_logic lab=BUF_EN}
C {devices/lab_pin.sym} 140 -390 0 1 {name=l3 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 140 -420 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -300 0 0 {name=M2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l5 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l6 sig_type=std_logic lab=BUF_EN}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 0 {name=M3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l10 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 420 -420 0 0 {name=R1
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l14 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -300 0 0 {name=R2
W=0.35
L=134
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l16 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -460 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l19 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l20 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -520 0 0 {name=M4
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l22 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l23 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M8
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l41 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {M8 steers the tail to VDD while BUF_EN is low, so the tail runs from BIAS_EN on} 1000 -480 0 0 0.2 0.2 {}
T {and BUF_EN moves no charge on VBN, which would pull every DAC tail at wake-up} 1000 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M5
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l25 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 sig_type=std_logic lab=BUF_EN}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M6
W=4
L=0.5
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l31 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M7
W=4
L=0.5
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l33 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -460 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -490 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1040 -430 0 1 {name=l38 sig_type=std_logic lab=SRC}
