v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -2500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -2460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -2420 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 60 -2380 0 0 {name=p4 lab=BIAS_EN}
C {devices/opin.sym} 60 -2340 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 60 -2300 0 0 {name=p6 lab=VBNC}
C {devices/opin.sym} 60 -2260 0 0 {name=p7 lab=VBP}
T {enable buffer} -60 -1990 0 0 0.35 0.35 {}
T {long channels keep ff_hot leakage in nA} -40 -1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1800 0 0 {name=MEN1P
W=1
L=0.35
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
C {devices/lab_pin.sym} 20 -1770 0 1 {name=l1 lab=en_n}
C {devices/lab_pin.sym} -20 -1800 0 0 {name=l2 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -1830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -1800 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1720 0 0 {name=MEN1N
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 20 -1750 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} -20 -1720 0 0 {name=l6 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -1690 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -1720 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=MEN2P
W=1
L=0.35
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
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l9 lab=en_buf}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1520 0 0 {name=MEN2N
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 20 -1550 0 1 {name=l13 lab=en_buf}
C {devices/lab_pin.sym} -20 -1520 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 20 -1490 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -1520 0 1 {name=l16 lab=VSS}
T {reference input (IREF = 2 units)} -60 -1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_generic_m1.sym} 20 -1300 0 0 {name=RTIE
W=1
L=1
model=res_generic_m1
mult=1
}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l18 lab=VBN}
T {metal tie, VBN is the IREF node of the wide-swing input} 130 -1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1180 0 0 {name=MINC
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1210 0 1 {name=l19 lab=IREF}
C {devices/lab_pin.sym} -20 -1180 0 0 {name=l20 lab=VBNC}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l21 lab=in_mid}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=l22 lab=VSS}
T {unit cascode x2} 110 -1188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1080 0 0 {name=MINS
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1110 0 1 {name=l23 lab=in_mid}
C {devices/lab_pin.sym} -20 -1080 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l25 lab=in_drain}
C {devices/lab_pin.sym} 20 -1080 0 1 {name=l26 lab=VSS}
T {copy of the DAC switch, always on} 110 -1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -980 0 0 {name=MINM
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l27 lab=in_drain}
C {devices/lab_pin.sym} -20 -980 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 20 -980 0 1 {name=l30 lab=VSS}
T {unit mirror x2} 110 -988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -860 0 0 {name=MBYP
W=2
L=0.15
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
C {devices/lab_pin.sym} 20 -890 0 1 {name=l31 lab=IREF}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l32 lab=hold}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l33 lab=in_mid}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l34 lab=VSS}
T {bypasses the cascode while HOLD, so IREF keeps the diode biased in power-down} 110 -868 0 0 0.2 0.2 {}
T {VBNC keeper (25 uA)} 840 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1800 0 0 {name=MKM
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1830 0 1 {name=l35 lab=keep_mirror}
C {devices/lab_pin.sym} 880 -1800 0 0 {name=l36 lab=VBN}
C {devices/lab_pin.sym} 920 -1770 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 920 -1800 0 1 {name=l38 lab=VSS}
T {plain unit mirror, needs no VBNC to start} 1010 -1808 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1700 0 0 {name=MKS
W=4
L=0.15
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
C {devices/lab_pin.sym} 920 -1730 0 1 {name=l39 lab=keep_gate}
C {devices/lab_pin.sym} 880 -1700 0 0 {name=l40 lab=en_buf}
C {devices/lab_pin.sym} 920 -1670 0 1 {name=l41 lab=keep_mirror}
C {devices/lab_pin.sym} 920 -1700 0 1 {name=l42 lab=VSS}
T {enable, DAC switch size} 1010 -1708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1600 0 0 {name=MKD
W=8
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
C {devices/lab_pin.sym} 920 -1570 0 1 {name=l43 lab=keep_gate}
C {devices/lab_pin.sym} 880 -1600 0 0 {name=l44 lab=keep_gate}
C {devices/lab_pin.sym} 920 -1630 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 920 -1600 0 1 {name=l46 lab=VDD}
T {PMOS unit diode} 1010 -1608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1500 0 0 {name=MKU
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 920 -1470 0 1 {name=l47 lab=keep_gate}
C {devices/lab_pin.sym} 880 -1500 0 0 {name=l48 lab=en_buf}
C {devices/lab_pin.sym} 920 -1530 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 920 -1500 0 1 {name=l50 lab=VDD}
T {off in power-down} 1010 -1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1400 0 0 {name=MKF
W=8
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
C {devices/lab_pin.sym} 920 -1370 0 1 {name=l51 lab=VBNC}
C {devices/lab_pin.sym} 880 -1400 0 0 {name=l52 lab=keep_gate}
C {devices/lab_pin.sym} 920 -1430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 920 -1400 0 1 {name=l54 lab=VDD}
T {feeds 25 uA into the VBNC stack} 1010 -1408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1300 0 0 {name=MKX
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1330 0 1 {name=l55 lab=VBNC}
C {devices/lab_pin.sym} 880 -1300 0 0 {name=l56 lab=VBNC}
C {devices/lab_pin.sym} 920 -1270 0 1 {name=l57 lab=keep_source}
C {devices/lab_pin.sym} 920 -1300 0 1 {name=l58 lab=VSS}
T {copy of the unit cascode} 1010 -1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1200 0 0 {name=MKT
W=4
L=0.15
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
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l59 lab=keep_source}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l60 lab=en_buf}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l61 lab=keep_bottom}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l62 lab=VSS}
T {copy of the DAC switch} 1010 -1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1100 0 0 {name=MKY
W=1.15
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
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l63 lab=keep_bottom}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l64 lab=VBNC}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l66 lab=VSS}
T {triode foot sets the mirror V_DS near V_DSAT + 45 mV at tt, sharing the margin with the cascode at 0.4 V} 1010 -1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MKP
W=1
L=0.15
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
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l67 lab=VBNC}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l68 lab=en_n}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l70 lab=VSS}
T {VBNC low in power-down} 1010 -1008 0 0 0.2 0.2 {}
T {VBNC wake copy (16 stacks while WAKE)} 1740 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1800 0 0 {name=MWM
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1830 0 1 {name=l71 lab=wake_mirror}
C {devices/lab_pin.sym} 1780 -1800 0 0 {name=l72 lab=VBN}
C {devices/lab_pin.sym} 1820 -1770 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1820 -1800 0 1 {name=l74 lab=VSS}
T {two unit mirrors} 1910 -1808 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1700 0 0 {name=MWS
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1730 0 1 {name=l75 lab=wake_gate}
C {devices/lab_pin.sym} 1780 -1700 0 0 {name=l76 lab=wake}
C {devices/lab_pin.sym} 1820 -1670 0 1 {name=l77 lab=wake_mirror}
C {devices/lab_pin.sym} 1820 -1700 0 1 {name=l78 lab=VSS}
T {on while WAKE} 1910 -1708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1600 0 0 {name=MWD
W=4
L=0.25
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1570 0 1 {name=l79 lab=wake_gate}
C {devices/lab_pin.sym} 1780 -1600 0 0 {name=l80 lab=wake_gate}
C {devices/lab_pin.sym} 1820 -1630 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1820 -1600 0 1 {name=l82 lab=VDD}
T {short PMOS for a small gate load and a fast start} 1910 -1608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1500 0 0 {name=MWU
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1820 -1470 0 1 {name=l83 lab=wake_gate}
C {devices/lab_pin.sym} 1780 -1500 0 0 {name=l84 lab=wake}
C {devices/lab_pin.sym} 1820 -1530 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1820 -1500 0 1 {name=l86 lab=VDD}
T {off after WAKE} 1910 -1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=MWF
W=4
L=0.25
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1370 0 1 {name=l87 lab=vbnc_wake}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l88 lab=wake_gate}
C {devices/lab_pin.sym} 1820 -1430 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1820 -1400 0 1 {name=l90 lab=VDD}
T {8:1 mirror, 400 uA into 16 stacks} 1910 -1408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1300 0 0 {name=MWX
W=4
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1330 0 1 {name=l91 lab=vbnc_wake}
C {devices/lab_pin.sym} 1780 -1300 0 0 {name=l92 lab=vbnc_wake}
C {devices/lab_pin.sym} 1820 -1270 0 1 {name=l93 lab=wake_source}
C {devices/lab_pin.sym} 1820 -1300 0 1 {name=l94 lab=VSS}
T {16 keeper stacks} 1910 -1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MWT
W=4
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=l95 lab=wake_source}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l96 lab=wake}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=l97 lab=wake_bottom}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=l98 lab=VSS}
T {copy of the DAC switch} 1910 -1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1100 0 0 {name=MWY
W=1.15
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1130 0 1 {name=l99 lab=wake_bottom}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l100 lab=vbnc_wake}
C {devices/lab_pin.sym} 1820 -1070 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1820 -1100 0 1 {name=l102 lab=VSS}
T {same foot as the keeper, so both set one VBNC} 1910 -1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=MWP
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l103 lab=vbnc_wake}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l104 lab=wake_n}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l106 lab=VSS}
T {parks the copy low} 1910 -1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -880 0 0 {name=MTGP
W=40
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l107 lab=VBNC}
C {devices/lab_pin.sym} 1780 -880 0 0 {name=l108 lab=wake_n}
C {devices/lab_pin.sym} 1820 -910 0 1 {name=l109 lab=vbnc_wake}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l110 lab=VDD}
T {lvt, so it passes 1.05 V at ss_cold and 1.62 V} 1910 -888 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -780 0 0 {name=MTGN
W=10
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l111 lab=VBNC}
C {devices/lab_pin.sym} 1780 -780 0 0 {name=l112 lab=wake}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l113 lab=vbnc_wake}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l114 lab=VSS}
T {joins the copy to VBNC while WAKE, and isolates it before it turns off} 1910 -788 0 0 0.2 0.2 {}
T {VBP (one unit, three while HOLD)} 2640 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1800 0 0 {name=MPD
W=8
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
C {devices/lab_pin.sym} 2720 -1770 0 1 {name=l115 lab=VBP}
C {devices/lab_pin.sym} 2680 -1800 0 0 {name=l116 lab=VBP}
C {devices/lab_pin.sym} 2720 -1830 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2720 -1800 0 1 {name=l118 lab=VDD}
T {PMOS unit diode} 2810 -1808 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1700 0 0 {name=MPU
W=1
L=0.35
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
C {devices/lab_pin.sym} 2720 -1670 0 1 {name=l119 lab=VBP}
C {devices/lab_pin.sym} 2680 -1700 0 0 {name=l120 lab=en_buf}
C {devices/lab_pin.sym} 2720 -1730 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2720 -1700 0 1 {name=l122 lab=VDD}
T {VBP to VDD in power-down} 2810 -1708 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1600 0 0 {name=MPC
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1630 0 1 {name=l123 lab=VBP}
C {devices/lab_pin.sym} 2680 -1600 0 0 {name=l124 lab=VBNC}
C {devices/lab_pin.sym} 2720 -1570 0 1 {name=l125 lab=vbp_mid}
C {devices/lab_pin.sym} 2720 -1600 0 1 {name=l126 lab=VSS}
T {unit sink} 2810 -1608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1500 0 0 {name=MPS
W=4
L=0.15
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
C {devices/lab_pin.sym} 2720 -1530 0 1 {name=l127 lab=vbp_mid}
C {devices/lab_pin.sym} 2680 -1500 0 0 {name=l128 lab=en_buf}
C {devices/lab_pin.sym} 2720 -1470 0 1 {name=l129 lab=vbp_low}
C {devices/lab_pin.sym} 2720 -1500 0 1 {name=l130 lab=VSS}
T {DAC switch size} 2810 -1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1400 0 0 {name=MPM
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1430 0 1 {name=l131 lab=vbp_low}
C {devices/lab_pin.sym} 2680 -1400 0 0 {name=l132 lab=VBN}
C {devices/lab_pin.sym} 2720 -1370 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2720 -1400 0 1 {name=l134 lab=VSS}
T {unit mirror} 2810 -1408 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1250 0 0 {name=MQD
W=8
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1220 0 1 {name=l135 lab=vbp_wake}
C {devices/lab_pin.sym} 2680 -1250 0 0 {name=l136 lab=VBP}
C {devices/lab_pin.sym} 2720 -1280 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2720 -1250 0 1 {name=l138 lab=VDD}
T {two more diodes while HOLD} 2810 -1258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1150 0 0 {name=MQW
W=2
L=0.15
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
C {devices/lab_pin.sym} 2720 -1180 0 1 {name=l139 lab=vbp_wake}
C {devices/lab_pin.sym} 2680 -1150 0 0 {name=l140 lab=hold}
C {devices/lab_pin.sym} 2720 -1120 0 1 {name=l141 lab=VBP}
C {devices/lab_pin.sym} 2720 -1150 0 1 {name=l142 lab=VSS}
T {drops a few mV at 50 uA} 2810 -1158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1050 0 0 {name=MQC
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1080 0 1 {name=l143 lab=VBP}
C {devices/lab_pin.sym} 2680 -1050 0 0 {name=l144 lab=VBNC}
C {devices/lab_pin.sym} 2720 -1020 0 1 {name=l145 lab=vbp_wake_mid}
C {devices/lab_pin.sym} 2720 -1050 0 1 {name=l146 lab=VSS}
T {two more unit sinks while HOLD} 2810 -1058 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -950 0 0 {name=MQS
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -980 0 1 {name=l147 lab=vbp_wake_mid}
C {devices/lab_pin.sym} 2680 -950 0 0 {name=l148 lab=hold}
C {devices/lab_pin.sym} 2720 -920 0 1 {name=l149 lab=vbp_wake_low}
C {devices/lab_pin.sym} 2720 -950 0 1 {name=l150 lab=VSS}
T {DAC switch size} 2810 -958 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -850 0 0 {name=MQM
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -880 0 1 {name=l151 lab=vbp_wake_low}
C {devices/lab_pin.sym} 2680 -850 0 0 {name=l152 lab=VBN}
C {devices/lab_pin.sym} 2720 -820 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2720 -850 0 1 {name=l154 lab=VSS}
T {unit mirrors} 2810 -858 0 0 0.2 0.2 {}
T {VBNC detector} 3540 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1800 0 0 {name=MSX
W=1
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
C {devices/lab_pin.sym} 3620 -1830 0 1 {name=l155 lab=sense_gate}
C {devices/lab_pin.sym} 3580 -1800 0 0 {name=l156 lab=VBNC}
C {devices/lab_pin.sym} 3620 -1770 0 1 {name=l157 lab=sense_source}
C {devices/lab_pin.sym} 3620 -1800 0 1 {name=l158 lab=VSS}
T {quarter keeper stack} 3710 -1808 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1700 0 0 {name=MSS
W=1
L=0.15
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
C {devices/lab_pin.sym} 3620 -1730 0 1 {name=l159 lab=sense_source}
C {devices/lab_pin.sym} 3580 -1700 0 0 {name=l160 lab=en_buf}
C {devices/lab_pin.sym} 3620 -1670 0 1 {name=l161 lab=sense_bottom}
C {devices/lab_pin.sym} 3620 -1700 0 1 {name=l162 lab=VSS}
T {quarter of the DAC switch} 3710 -1708 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1600 0 0 {name=MSY
W=0.42
L=0.73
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
C {devices/lab_pin.sym} 3620 -1630 0 1 {name=l163 lab=sense_bottom}
C {devices/lab_pin.sym} 3580 -1600 0 0 {name=l164 lab=VBNC}
C {devices/lab_pin.sym} 3620 -1570 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 3620 -1600 0 1 {name=l166 lab=VSS}
T {quarter of the keeper foot at minimum width} 3710 -1608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1500 0 0 {name=MSD
W=2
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
C {devices/lab_pin.sym} 3620 -1470 0 1 {name=l167 lab=sense_gate}
C {devices/lab_pin.sym} 3580 -1500 0 0 {name=l168 lab=sense_gate}
C {devices/lab_pin.sym} 3620 -1530 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 3620 -1500 0 1 {name=l170 lab=VDD}
T {quarter PMOS unit} 3710 -1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1400 0 0 {name=MSU
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 3620 -1370 0 1 {name=l171 lab=sense_gate}
C {devices/lab_pin.sym} 3580 -1400 0 0 {name=l172 lab=en_buf}
C {devices/lab_pin.sym} 3620 -1430 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 3620 -1400 0 1 {name=l174 lab=VDD}
T {off in power-down} 3710 -1408 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1300 0 0 {name=MSO
W=2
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
C {devices/lab_pin.sym} 3620 -1270 0 1 {name=l175 lab=detect}
C {devices/lab_pin.sym} 3580 -1300 0 0 {name=l176 lab=sense_gate}
C {devices/lab_pin.sym} 3620 -1330 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 3620 -1300 0 1 {name=l178 lab=VDD}
T {about 6 uA once VBNC is up} 3710 -1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1200 0 0 {name=MRS
W=1
L=0.15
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
C {devices/lab_pin.sym} 3620 -1230 0 1 {name=l179 lab=detect}
C {devices/lab_pin.sym} 3580 -1200 0 0 {name=l180 lab=en_buf}
C {devices/lab_pin.sym} 3620 -1170 0 1 {name=l181 lab=detect_sink}
C {devices/lab_pin.sym} 3620 -1200 0 1 {name=l182 lab=VSS}
T {enable} 3710 -1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1100 0 0 {name=MRF
W=1
L=1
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
C {devices/lab_pin.sym} 3620 -1130 0 1 {name=l183 lab=detect_sink}
C {devices/lab_pin.sym} 3580 -1100 0 0 {name=l184 lab=VBN}
C {devices/lab_pin.sym} 3620 -1070 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 3620 -1100 0 1 {name=l186 lab=VSS}
T {about 3 uA, so DETECT rises at half the keeper current with 5 sigma to spare} 3710 -1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1000 0 0 {name=MDP
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 3620 -1030 0 1 {name=l187 lab=detect}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=l188 lab=en_n}
C {devices/lab_pin.sym} 3620 -970 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=l190 lab=VSS}
T {DETECT low in power-down} 3710 -1008 0 0 0.2 0.2 {}
T {wake sequence} 4440 -1990 0 0 0.35 0.35 {}
T {CHARGING while enabled and VBNC below the threshold} 4460 -1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1800 0 0 {name=MCHPA
W=2
L=0.35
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
C {devices/lab_pin.sym} 4520 -1770 0 1 {name=l191 lab=charging_stack}
C {devices/lab_pin.sym} 4480 -1800 0 0 {name=l192 lab=en_n}
C {devices/lab_pin.sym} 4520 -1830 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 4520 -1800 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1720 0 0 {name=MCHPB
W=2
L=0.35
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
C {devices/lab_pin.sym} 4520 -1690 0 1 {name=l195 lab=charging}
C {devices/lab_pin.sym} 4480 -1720 0 0 {name=l196 lab=detect}
C {devices/lab_pin.sym} 4520 -1750 0 1 {name=l197 lab=charging_stack}
C {devices/lab_pin.sym} 4520 -1720 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1640 0 0 {name=MCHNA
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 4520 -1670 0 1 {name=l199 lab=charging}
C {devices/lab_pin.sym} 4480 -1640 0 0 {name=l200 lab=en_n}
C {devices/lab_pin.sym} 4520 -1610 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 4520 -1640 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1640 0 0 {name=MCHNB
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 4820 -1670 0 1 {name=l203 lab=charging}
C {devices/lab_pin.sym} 4780 -1640 0 0 {name=l204 lab=detect}
C {devices/lab_pin.sym} 4820 -1610 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 4820 -1640 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1500 0 0 {name=MCIP
W=8
L=0.35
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
C {devices/lab_pin.sym} 4520 -1470 0 1 {name=l207 lab=charging_n}
C {devices/lab_pin.sym} 4480 -1500 0 0 {name=l208 lab=charging}
C {devices/lab_pin.sym} 4520 -1530 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 4520 -1500 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1420 0 0 {name=MCIN
W=4
L=0.25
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
C {devices/lab_pin.sym} 4520 -1450 0 1 {name=l211 lab=charging_n}
C {devices/lab_pin.sym} 4480 -1420 0 0 {name=l212 lab=charging}
C {devices/lab_pin.sym} 4520 -1390 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 4520 -1420 0 1 {name=l214 lab=VSS}
T {HOLD in power-down or while VBNC is below the threshold (from DETECT, to avoid a glitch at BIAS_EN)} 4460 -1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1300 0 0 {name=MHDPA
W=1
L=0.35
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
C {devices/lab_pin.sym} 4520 -1270 0 1 {name=l215 lab=hold}
C {devices/lab_pin.sym} 4480 -1300 0 0 {name=l216 lab=en_buf}
C {devices/lab_pin.sym} 4520 -1330 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 4520 -1300 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1300 0 0 {name=MHDPB
W=1
L=0.35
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
C {devices/lab_pin.sym} 4820 -1270 0 1 {name=l219 lab=hold}
C {devices/lab_pin.sym} 4780 -1300 0 0 {name=l220 lab=detect}
C {devices/lab_pin.sym} 4820 -1330 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 4820 -1300 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1220 0 0 {name=MHDNA
W=1
L=0.25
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
C {devices/lab_pin.sym} 4520 -1250 0 1 {name=l223 lab=hold}
C {devices/lab_pin.sym} 4480 -1220 0 0 {name=l224 lab=en_buf}
C {devices/lab_pin.sym} 4520 -1190 0 1 {name=l225 lab=hold_stack}
C {devices/lab_pin.sym} 4520 -1220 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1140 0 0 {name=MHDNB
W=1
L=0.25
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
C {devices/lab_pin.sym} 4520 -1170 0 1 {name=l227 lab=hold_stack}
C {devices/lab_pin.sym} 4480 -1140 0 0 {name=l228 lab=detect}
C {devices/lab_pin.sym} 4520 -1110 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 4520 -1140 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -980 0 0 {name=MTU
W=4
L=0.35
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
C {devices/lab_pin.sym} 4520 -950 0 1 {name=l231 lab=wake_timer}
C {devices/lab_pin.sym} 4480 -980 0 0 {name=l232 lab=charging_n}
C {devices/lab_pin.sym} 4520 -1010 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 4520 -980 0 1 {name=l234 lab=VDD}
T {timer set while CHARGING} 4610 -988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -880 0 0 {name=MTS
W=1
L=0.15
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
C {devices/lab_pin.sym} 4520 -910 0 1 {name=l235 lab=wake_timer}
C {devices/lab_pin.sym} 4480 -880 0 0 {name=l236 lab=charging_n}
C {devices/lab_pin.sym} 4520 -850 0 1 {name=l237 lab=timer_sink}
C {devices/lab_pin.sym} 4520 -880 0 1 {name=l238 lab=VSS}
T {starts the discharge when CHARGING ends} 4610 -888 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -780 0 0 {name=MTM
W=4
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -810 0 1 {name=l239 lab=timer_sink}
C {devices/lab_pin.sym} 4480 -780 0 0 {name=l240 lab=VBN}
C {devices/lab_pin.sym} 4520 -750 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 4520 -780 0 1 {name=l242 lab=VSS}
T {50 uA discharge, so WAKE outlasts CHARGING by about 8 ns} 4610 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 -660 0 0 {name=CTM
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -690 0 1 {name=l243 lab=wake_timer}
C {devices/lab_pin.sym} 4520 -630 0 1 {name=l244 lab=VSS}
T {0.3 pF timer} 4630 -668 0 0 0.2 0.2 {}
T {WAKE while CHARGING or the timer is high} 5060 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1060 0 0 {name=MWK1PA
W=2
L=0.35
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
C {devices/lab_pin.sym} 5120 -1030 0 1 {name=l245 lab=wake_n_stack}
C {devices/lab_pin.sym} 5080 -1060 0 0 {name=l246 lab=charging}
C {devices/lab_pin.sym} 5120 -1090 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 5120 -1060 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -980 0 0 {name=MWK1PB
W=2
L=0.35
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
C {devices/lab_pin.sym} 5120 -950 0 1 {name=l249 lab=wake_n}
C {devices/lab_pin.sym} 5080 -980 0 0 {name=l250 lab=wake_timer}
C {devices/lab_pin.sym} 5120 -1010 0 1 {name=l251 lab=wake_n_stack}
C {devices/lab_pin.sym} 5120 -980 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -900 0 0 {name=MWK1NA
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 5120 -930 0 1 {name=l253 lab=wake_n}
C {devices/lab_pin.sym} 5080 -900 0 0 {name=l254 lab=charging}
C {devices/lab_pin.sym} 5120 -870 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 5120 -900 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -900 0 0 {name=MWK1NB
W=0.5
L=0.25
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
C {devices/lab_pin.sym} 5420 -930 0 1 {name=l257 lab=wake_n}
C {devices/lab_pin.sym} 5380 -900 0 0 {name=l258 lab=wake_timer}
C {devices/lab_pin.sym} 5420 -870 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 5420 -900 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -760 0 0 {name=MWK2P
W=8
L=0.35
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
C {devices/lab_pin.sym} 5120 -730 0 1 {name=l261 lab=wake}
C {devices/lab_pin.sym} 5080 -760 0 0 {name=l262 lab=wake_n}
C {devices/lab_pin.sym} 5120 -790 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 5120 -760 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -680 0 0 {name=MWK2N
W=4
L=0.25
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
C {devices/lab_pin.sym} 5120 -710 0 1 {name=l265 lab=wake}
C {devices/lab_pin.sym} 5080 -680 0 0 {name=l266 lab=wake_n}
C {devices/lab_pin.sym} 5120 -650 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 5120 -680 0 1 {name=l268 lab=VSS}
T {VBN reservoir} 5640 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 -1780 0 0 {name=CRS
model=cap_mim_m3_1
W=25
L=25
MF=16
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -1810 0 1 {name=l269 lab=VBN}
C {devices/lab_pin.sym} 5720 -1750 0 1 {name=l270 lab=reservoir}
T {10 pF on VBN while HOLD absorbs the gate charge that the unit mirrors release at wake-up} 5830 -1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -1660 0 0 {name=MRV
W=5
L=0.15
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
C {devices/lab_pin.sym} 5720 -1690 0 1 {name=l271 lab=reservoir}
C {devices/lab_pin.sym} 5680 -1660 0 0 {name=l272 lab=hold}
C {devices/lab_pin.sym} 5720 -1630 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 5720 -1660 0 1 {name=l274 lab=VSS}
T {switch on the VSS side for full gate drive; the open plate leaves only its parasitic on VBN} 5810 -1668 0 0 0.2 0.2 {}
