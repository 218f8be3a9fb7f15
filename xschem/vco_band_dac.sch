v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -2700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -2660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -2620 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} 60 -2580 0 0 {name=p4 lab=VBNC}
C {devices/ipin.sym} 60 -2540 0 0 {name=p5 lab=BIAS_EN}
C {devices/ipin.sym} 60 -2500 0 0 {name=p6 lab=B0}
C {devices/ipin.sym} 60 -2460 0 0 {name=p7 lab=B1}
C {devices/ipin.sym} 60 -2420 0 0 {name=p8 lab=B2}
C {devices/iopin.sym} 60 -2380 0 0 {name=p9 lab=TAIL1}
C {devices/iopin.sym} 60 -2340 0 0 {name=p10 lab=TAIL2}
C {devices/iopin.sym} 60 -2300 0 0 {name=p11 lab=TAIL3}
C {devices/code_shown.sym} 500 -2700 0 0 {name=SEGMENTS only_toplevel=false value="* unit sinks per segment: I = base + BAND x step, 25 uA each
.param tail1_base=8 tail1_step=2
.param tail2_base=48 tail2_step=12
.param tail3_base=16 tail3_step=4"}
T {segment enables} -60 -1990 0 0 0.35 0.35 {}
T {long channels keep ff_hot leakage in nA} -40 -1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1800 0 0 {name=MEAP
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
C {devices/lab_pin.sym} 20 -1770 0 1 {name=l1 lab=en_n}
C {devices/lab_pin.sym} -20 -1800 0 0 {name=l2 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -1830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -1800 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1720 0 0 {name=MEAN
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
C {devices/lab_pin.sym} 20 -1750 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} -20 -1720 0 0 {name=l6 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -1690 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -1720 0 1 {name=l8 lab=VSS}
T {drives the 72 base switches} -40 -1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=MEBP
W=6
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
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l9 lab=on_base}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1520 0 0 {name=MEBN
W=2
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
C {devices/lab_pin.sym} 20 -1550 0 1 {name=l13 lab=on_base}
C {devices/lab_pin.sym} -20 -1520 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 20 -1490 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -1520 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1350 0 0 {name=MB0PA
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
C {devices/lab_pin.sym} 20 -1320 0 1 {name=l17 lab=bit0_n}
C {devices/lab_pin.sym} -20 -1350 0 0 {name=l18 lab=B0}
C {devices/lab_pin.sym} 20 -1380 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1350 0 0 {name=MB0PB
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
C {devices/lab_pin.sym} 320 -1320 0 1 {name=l21 lab=bit0_n}
C {devices/lab_pin.sym} 280 -1350 0 0 {name=l22 lab=BIAS_EN}
C {devices/lab_pin.sym} 320 -1380 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1270 0 0 {name=MB0NA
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
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l25 lab=bit0_n}
C {devices/lab_pin.sym} -20 -1270 0 0 {name=l26 lab=B0}
C {devices/lab_pin.sym} 20 -1240 0 1 {name=l27 lab=bit0_n_stack}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1190 0 0 {name=MB0NB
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
C {devices/lab_pin.sym} 20 -1220 0 1 {name=l29 lab=bit0_n_stack}
C {devices/lab_pin.sym} -20 -1190 0 0 {name=l30 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -1160 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 -1190 0 1 {name=l32 lab=VSS}
T {B0 AND BIAS_EN} 660 -1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1350 0 0 {name=MB0IP
W=6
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
C {devices/lab_pin.sym} 720 -1320 0 1 {name=l33 lab=on_bit0}
C {devices/lab_pin.sym} 680 -1350 0 0 {name=l34 lab=bit0_n}
C {devices/lab_pin.sym} 720 -1380 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 -1350 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1270 0 0 {name=MB0IN
W=2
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
C {devices/lab_pin.sym} 720 -1300 0 1 {name=l37 lab=on_bit0}
C {devices/lab_pin.sym} 680 -1270 0 0 {name=l38 lab=bit0_n}
C {devices/lab_pin.sym} 720 -1240 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 -1270 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MB1PA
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
C {devices/lab_pin.sym} 20 -870 0 1 {name=l41 lab=bit1_n}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l42 lab=B1}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MB1PB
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
C {devices/lab_pin.sym} 320 -870 0 1 {name=l45 lab=bit1_n}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l46 lab=BIAS_EN}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -820 0 0 {name=MB1NA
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
C {devices/lab_pin.sym} 20 -850 0 1 {name=l49 lab=bit1_n}
C {devices/lab_pin.sym} -20 -820 0 0 {name=l50 lab=B1}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l51 lab=bit1_n_stack}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=MB1NB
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
C {devices/lab_pin.sym} 20 -770 0 1 {name=l53 lab=bit1_n_stack}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l54 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l56 lab=VSS}
T {B1 AND BIAS_EN} 660 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MB1IP
W=6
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
C {devices/lab_pin.sym} 720 -870 0 1 {name=l57 lab=on_bit1}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l58 lab=bit1_n}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -820 0 0 {name=MB1IN
W=2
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
C {devices/lab_pin.sym} 720 -850 0 1 {name=l61 lab=on_bit1}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l62 lab=bit1_n}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 -820 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MB2PA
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
C {devices/lab_pin.sym} 20 -420 0 1 {name=l65 lab=bit2_n}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l66 lab=B2}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MB2PB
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
C {devices/lab_pin.sym} 320 -420 0 1 {name=l69 lab=bit2_n}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l70 lab=BIAS_EN}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -370 0 0 {name=MB2NA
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
C {devices/lab_pin.sym} 20 -400 0 1 {name=l73 lab=bit2_n}
C {devices/lab_pin.sym} -20 -370 0 0 {name=l74 lab=B2}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l75 lab=bit2_n_stack}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -290 0 0 {name=MB2NB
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
C {devices/lab_pin.sym} 20 -320 0 1 {name=l77 lab=bit2_n_stack}
C {devices/lab_pin.sym} -20 -290 0 0 {name=l78 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l80 lab=VSS}
T {B2 AND BIAS_EN} 660 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=MB2IP
W=6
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
C {devices/lab_pin.sym} 720 -420 0 1 {name=l81 lab=on_bit2}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l82 lab=bit2_n}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -370 0 0 {name=MB2IN
W=2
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
C {devices/lab_pin.sym} 720 -400 0 1 {name=l85 lab=on_bit2}
C {devices/lab_pin.sym} 680 -370 0 0 {name=l86 lab=bit2_n}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l88 lab=VSS}
T {TAIL1 (Gm1 tail)} 1540 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1780 0 0 {name=MC1BASE
W=4
L=0.5
nf=1
mult='tail1_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1810 0 1 {name=l89 lab=TAIL1}
C {devices/lab_pin.sym} 1580 -1780 0 0 {name=l90 lab=VBNC}
C {devices/lab_pin.sym} 1620 -1750 0 1 {name=l91 lab=tail1_base_mid}
C {devices/lab_pin.sym} 1620 -1780 0 1 {name=l92 lab=VSS}
T {unit cascode} 1710 -1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1680 0 0 {name=MS1BASE
W=4
L=0.15
nf=1
mult='tail1_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1710 0 1 {name=l93 lab=tail1_base_mid}
C {devices/lab_pin.sym} 1580 -1680 0 0 {name=l94 lab=on_base}
C {devices/lab_pin.sym} 1620 -1650 0 1 {name=l95 lab=tail1_base_low}
C {devices/lab_pin.sym} 1620 -1680 0 1 {name=l96 lab=VSS}
T {switch under the cascode, so an off segment keeps its mirror in triode and kicks no charge into VBN at wake-up} 1710 -1688 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1580 0 0 {name=MM1BASE
W=4
L=0.5
nf=1
mult='tail1_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1610 0 1 {name=l97 lab=tail1_base_low}
C {devices/lab_pin.sym} 1580 -1580 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} 1620 -1550 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1620 -1580 0 1 {name=l100 lab=VSS}
T {unit mirror} 1710 -1588 0 0 0.2 0.2 {}
T {base: x tail1_base} 1710 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1360 0 0 {name=MC1BIT0
W=4
L=0.5
nf=1
mult='tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1390 0 1 {name=l101 lab=TAIL1}
C {devices/lab_pin.sym} 1580 -1360 0 0 {name=l102 lab=VBNC}
C {devices/lab_pin.sym} 1620 -1330 0 1 {name=l103 lab=tail1_bit0_mid}
C {devices/lab_pin.sym} 1620 -1360 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1260 0 0 {name=MS1BIT0
W=4
L=0.15
nf=1
mult='tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1290 0 1 {name=l105 lab=tail1_bit0_mid}
C {devices/lab_pin.sym} 1580 -1260 0 0 {name=l106 lab=on_bit0}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=l107 lab=tail1_bit0_low}
C {devices/lab_pin.sym} 1620 -1260 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1160 0 0 {name=MM1BIT0
W=4
L=0.5
nf=1
mult='tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1190 0 1 {name=l109 lab=tail1_bit0_low}
C {devices/lab_pin.sym} 1580 -1160 0 0 {name=l110 lab=VBN}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1620 -1160 0 1 {name=l112 lab=VSS}
T {bit0: x tail1_step} 1710 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -940 0 0 {name=MC1BIT1
W=4
L=0.5
nf=1
mult='2*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l113 lab=TAIL1}
C {devices/lab_pin.sym} 1580 -940 0 0 {name=l114 lab=VBNC}
C {devices/lab_pin.sym} 1620 -910 0 1 {name=l115 lab=tail1_bit1_mid}
C {devices/lab_pin.sym} 1620 -940 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -840 0 0 {name=MS1BIT1
W=4
L=0.15
nf=1
mult='2*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l117 lab=tail1_bit1_mid}
C {devices/lab_pin.sym} 1580 -840 0 0 {name=l118 lab=on_bit1}
C {devices/lab_pin.sym} 1620 -810 0 1 {name=l119 lab=tail1_bit1_low}
C {devices/lab_pin.sym} 1620 -840 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -740 0 0 {name=MM1BIT1
W=4
L=0.5
nf=1
mult='2*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l121 lab=tail1_bit1_low}
C {devices/lab_pin.sym} 1580 -740 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 1620 -710 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1620 -740 0 1 {name=l124 lab=VSS}
T {bit1: x 2*tail1_step} 1710 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -520 0 0 {name=MC1BIT2
W=4
L=0.5
nf=1
mult='4*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l125 lab=TAIL1}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=l126 lab=VBNC}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l127 lab=tail1_bit2_mid}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=MS1BIT2
W=4
L=0.15
nf=1
mult='4*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l129 lab=tail1_bit2_mid}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l130 lab=on_bit2}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l131 lab=tail1_bit2_low}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=MM1BIT2
W=4
L=0.5
nf=1
mult='4*tail1_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l133 lab=tail1_bit2_low}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l134 lab=VBN}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l136 lab=VSS}
T {bit2: x 4*tail1_step} 1710 -260 0 0 0.2 0.2 {}
T {TAIL2 (Gm2 tail)} 2540 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1780 0 0 {name=MC2BASE
W=4
L=0.5
nf=1
mult='tail2_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1810 0 1 {name=l137 lab=TAIL2}
C {devices/lab_pin.sym} 2580 -1780 0 0 {name=l138 lab=VBNC}
C {devices/lab_pin.sym} 2620 -1750 0 1 {name=l139 lab=tail2_base_mid}
C {devices/lab_pin.sym} 2620 -1780 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1680 0 0 {name=MS2BASE
W=4
L=0.15
nf=1
mult='tail2_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1710 0 1 {name=l141 lab=tail2_base_mid}
C {devices/lab_pin.sym} 2580 -1680 0 0 {name=l142 lab=on_base}
C {devices/lab_pin.sym} 2620 -1650 0 1 {name=l143 lab=tail2_base_low}
C {devices/lab_pin.sym} 2620 -1680 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1580 0 0 {name=MM2BASE
W=4
L=0.5
nf=1
mult='tail2_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1610 0 1 {name=l145 lab=tail2_base_low}
C {devices/lab_pin.sym} 2580 -1580 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 2620 -1550 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2620 -1580 0 1 {name=l148 lab=VSS}
T {base: x tail2_base} 2710 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1360 0 0 {name=MC2BIT0
W=4
L=0.5
nf=1
mult='tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1390 0 1 {name=l149 lab=TAIL2}
C {devices/lab_pin.sym} 2580 -1360 0 0 {name=l150 lab=VBNC}
C {devices/lab_pin.sym} 2620 -1330 0 1 {name=l151 lab=tail2_bit0_mid}
C {devices/lab_pin.sym} 2620 -1360 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1260 0 0 {name=MS2BIT0
W=4
L=0.15
nf=1
mult='tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1290 0 1 {name=l153 lab=tail2_bit0_mid}
C {devices/lab_pin.sym} 2580 -1260 0 0 {name=l154 lab=on_bit0}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l155 lab=tail2_bit0_low}
C {devices/lab_pin.sym} 2620 -1260 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1160 0 0 {name=MM2BIT0
W=4
L=0.5
nf=1
mult='tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1190 0 1 {name=l157 lab=tail2_bit0_low}
C {devices/lab_pin.sym} 2580 -1160 0 0 {name=l158 lab=VBN}
C {devices/lab_pin.sym} 2620 -1130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2620 -1160 0 1 {name=l160 lab=VSS}
T {bit0: x tail2_step} 2710 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -940 0 0 {name=MC2BIT1
W=4
L=0.5
nf=1
mult='2*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l161 lab=TAIL2}
C {devices/lab_pin.sym} 2580 -940 0 0 {name=l162 lab=VBNC}
C {devices/lab_pin.sym} 2620 -910 0 1 {name=l163 lab=tail2_bit1_mid}
C {devices/lab_pin.sym} 2620 -940 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -840 0 0 {name=MS2BIT1
W=4
L=0.15
nf=1
mult='2*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -870 0 1 {name=l165 lab=tail2_bit1_mid}
C {devices/lab_pin.sym} 2580 -840 0 0 {name=l166 lab=on_bit1}
C {devices/lab_pin.sym} 2620 -810 0 1 {name=l167 lab=tail2_bit1_low}
C {devices/lab_pin.sym} 2620 -840 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -740 0 0 {name=MM2BIT1
W=4
L=0.5
nf=1
mult='2*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -770 0 1 {name=l169 lab=tail2_bit1_low}
C {devices/lab_pin.sym} 2580 -740 0 0 {name=l170 lab=VBN}
C {devices/lab_pin.sym} 2620 -710 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2620 -740 0 1 {name=l172 lab=VSS}
T {bit1: x 2*tail2_step} 2710 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -520 0 0 {name=MC2BIT2
W=4
L=0.5
nf=1
mult='4*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l173 lab=TAIL2}
C {devices/lab_pin.sym} 2580 -520 0 0 {name=l174 lab=VBNC}
C {devices/lab_pin.sym} 2620 -490 0 1 {name=l175 lab=tail2_bit2_mid}
C {devices/lab_pin.sym} 2620 -520 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=MS2BIT2
W=4
L=0.15
nf=1
mult='4*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l177 lab=tail2_bit2_mid}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l178 lab=on_bit2}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l179 lab=tail2_bit2_low}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -320 0 0 {name=MM2BIT2
W=4
L=0.5
nf=1
mult='4*tail2_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l181 lab=tail2_bit2_low}
C {devices/lab_pin.sym} 2580 -320 0 0 {name=l182 lab=VBN}
C {devices/lab_pin.sym} 2620 -290 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2620 -320 0 1 {name=l184 lab=VSS}
T {bit2: x 4*tail2_step} 2710 -260 0 0 0.2 0.2 {}
T {TAIL3 (negm tail)} 3540 -1990 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1780 0 0 {name=MC3BASE
W=4
L=0.5
nf=1
mult='tail3_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1810 0 1 {name=l185 lab=TAIL3}
C {devices/lab_pin.sym} 3580 -1780 0 0 {name=l186 lab=VBNC}
C {devices/lab_pin.sym} 3620 -1750 0 1 {name=l187 lab=tail3_base_mid}
C {devices/lab_pin.sym} 3620 -1780 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1680 0 0 {name=MS3BASE
W=4
L=0.15
nf=1
mult='tail3_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1710 0 1 {name=l189 lab=tail3_base_mid}
C {devices/lab_pin.sym} 3580 -1680 0 0 {name=l190 lab=on_base}
C {devices/lab_pin.sym} 3620 -1650 0 1 {name=l191 lab=tail3_base_low}
C {devices/lab_pin.sym} 3620 -1680 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1580 0 0 {name=MM3BASE
W=4
L=0.5
nf=1
mult='tail3_base'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1610 0 1 {name=l193 lab=tail3_base_low}
C {devices/lab_pin.sym} 3580 -1580 0 0 {name=l194 lab=VBN}
C {devices/lab_pin.sym} 3620 -1550 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 3620 -1580 0 1 {name=l196 lab=VSS}
T {base: x tail3_base} 3710 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1360 0 0 {name=MC3BIT0
W=4
L=0.5
nf=1
mult='tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1390 0 1 {name=l197 lab=TAIL3}
C {devices/lab_pin.sym} 3580 -1360 0 0 {name=l198 lab=VBNC}
C {devices/lab_pin.sym} 3620 -1330 0 1 {name=l199 lab=tail3_bit0_mid}
C {devices/lab_pin.sym} 3620 -1360 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1260 0 0 {name=MS3BIT0
W=4
L=0.15
nf=1
mult='tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1290 0 1 {name=l201 lab=tail3_bit0_mid}
C {devices/lab_pin.sym} 3580 -1260 0 0 {name=l202 lab=on_bit0}
C {devices/lab_pin.sym} 3620 -1230 0 1 {name=l203 lab=tail3_bit0_low}
C {devices/lab_pin.sym} 3620 -1260 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1160 0 0 {name=MM3BIT0
W=4
L=0.5
nf=1
mult='tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1190 0 1 {name=l205 lab=tail3_bit0_low}
C {devices/lab_pin.sym} 3580 -1160 0 0 {name=l206 lab=VBN}
C {devices/lab_pin.sym} 3620 -1130 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 3620 -1160 0 1 {name=l208 lab=VSS}
T {bit0: x tail3_step} 3710 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -940 0 0 {name=MC3BIT1
W=4
L=0.5
nf=1
mult='2*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -970 0 1 {name=l209 lab=TAIL3}
C {devices/lab_pin.sym} 3580 -940 0 0 {name=l210 lab=VBNC}
C {devices/lab_pin.sym} 3620 -910 0 1 {name=l211 lab=tail3_bit1_mid}
C {devices/lab_pin.sym} 3620 -940 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -840 0 0 {name=MS3BIT1
W=4
L=0.15
nf=1
mult='2*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l213 lab=tail3_bit1_mid}
C {devices/lab_pin.sym} 3580 -840 0 0 {name=l214 lab=on_bit1}
C {devices/lab_pin.sym} 3620 -810 0 1 {name=l215 lab=tail3_bit1_low}
C {devices/lab_pin.sym} 3620 -840 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -740 0 0 {name=MM3BIT1
W=4
L=0.5
nf=1
mult='2*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l217 lab=tail3_bit1_low}
C {devices/lab_pin.sym} 3580 -740 0 0 {name=l218 lab=VBN}
C {devices/lab_pin.sym} 3620 -710 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3620 -740 0 1 {name=l220 lab=VSS}
T {bit1: x 2*tail3_step} 3710 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -520 0 0 {name=MC3BIT2
W=4
L=0.5
nf=1
mult='4*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -550 0 1 {name=l221 lab=TAIL3}
C {devices/lab_pin.sym} 3580 -520 0 0 {name=l222 lab=VBNC}
C {devices/lab_pin.sym} 3620 -490 0 1 {name=l223 lab=tail3_bit2_mid}
C {devices/lab_pin.sym} 3620 -520 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -420 0 0 {name=MS3BIT2
W=4
L=0.15
nf=1
mult='4*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l225 lab=tail3_bit2_mid}
C {devices/lab_pin.sym} 3580 -420 0 0 {name=l226 lab=on_bit2}
C {devices/lab_pin.sym} 3620 -390 0 1 {name=l227 lab=tail3_bit2_low}
C {devices/lab_pin.sym} 3620 -420 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -320 0 0 {name=MM3BIT2
W=4
L=0.5
nf=1
mult='4*tail3_step'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=l229 lab=tail3_bit2_low}
C {devices/lab_pin.sym} 3580 -320 0 0 {name=l230 lab=VBN}
C {devices/lab_pin.sym} 3620 -290 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3620 -320 0 1 {name=l232 lab=VSS}
T {bit2: x 4*tail3_step} 3710 -260 0 0 0.2 0.2 {}
