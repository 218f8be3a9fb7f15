v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* vco_top: include spice/vco_top.spice and the netlists of its leaves"}
V {}
S {}
E {}
B 4 -120 -160 120 160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
L 4 0 -180 0 -160 {}
T {VDD} -8 -155 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 160 0 180 {}
T {VSS} -8 142 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IREF dir=in}
L 4 -140 -120 -120 -120 {}
T {IREF} -115 -128 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PD dir=in}
L 4 -140 -80 -120 -80 {}
T {PD} -115 -88 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLK32 dir=in}
L 4 -140 -60 -120 -60 {}
T {CLK32} -115 -68 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=B0 dir=in}
L 4 -140 -20 -120 -20 {}
T {B0} -115 -28 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=B1 dir=in}
L 4 -140 0 -120 0 {}
T {B1} -115 -8 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=B2 dir=in}
L 4 -140 20 -120 20 {}
T {B2} -115 12 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VTUNE dir=in}
L 4 -140 80 -120 80 {}
T {VTUNE} -115 72 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=out}
L 4 120 -40 140 -40 {}
T {OUTP} 115 -48 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUTN dir=out}
L 4 120 0 140 0 {}
T {OUTN} 115 -8 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=READY dir=out}
L 4 120 100 140 100 {}
T {READY} 115 92 0 1 0.2 0.2 {}
T {@symname} -40 -190 0 0 0.3 0.3 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
