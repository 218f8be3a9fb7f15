v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vco_clamp: X offset from an NMOS sink on N} -220 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -740 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 880 -450 0 1 {name=p3 lab=P}
C {devices/iopin.sym} 880 -560 0 1 {name=p4 lab=N}
C {devices/ipin.sym} -200 -420 0 0 {name=p5 lab=CLAMP}
C {devices/ipin.sym} -200 -180 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=VBNC}
C {devices/ipin.sym} -200 -680 0 0 {name=p8 lab=VBP}
T {VDD and VBP are not used: nothing here sits above X} -160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -420 0 0 {name=M1
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 520 -420 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M2
W=4
L=0.5
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=M3
W=4
L=0.5
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -200 -420 480 -420 {lab=CLAMP}
N -200 -300 480 -300 {lab=VBNC}
N -200 -180 480 -180 {lab=VBN}
N 520 -450 520 -560 {lab=N}
N 520 -560 880 -560 {lab=N}
N 520 -390 520 -330 {lab=SINK}
N 520 -270 520 -210 {lab=FOOT}
N 520 -150 520 -80 {lab=VSS}
T {N is the low node, so an LVT switch
keeps its overdrive at 1.2 mA} 540 -410 0 0 0.2 0.2 {}
T {48 units, 25 uA each: 1.2 mA against
TAIL1 at code 7 (at most 0.88 mA),
since only half of a one-sided sink
acts on the offset} 300 -360 0 0 0.2 0.2 {}
T {unit mirror as in the band DAC} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 1 {name=M4
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 680 -420 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 680 -450 880 -450 {lab=P}
N 680 -390 680 -80 {lab=VSS}
N 720 -420 760 -420 {lab=VSS}
N 760 -420 760 -80 {lab=VSS}
T {dummy of M1, gate on VSS:
P sees the same junction
and overlap as N} 780 -410 0 0 0.2 0.2 {}
N -200 -80 760 -80 {lab=VSS}
T {The sink pulls 1.2 mA out of N, and the X loop makes it up through both X loads, so P gains
half of it and N loses half. Half of TAIL1 acts against that, and the rest moves X apart
against the loads until the sink leaves saturation. In power-down VBN and VBNC are low.} -160 -40 0 0 0.2 0.2 {}
