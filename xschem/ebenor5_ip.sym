v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -60 -100 -60 -80 {}
L 4 60 80 60 100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=rfin_p dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rfin_n dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=src_p dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=src_n dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=ld_p dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=ld_n dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=rfout_p dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=rfout_n dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=mode dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=iref dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {rfin_p} -115 -46 0 0 0.2 0.2 {}
T {rfin_n} -115 -26 0 0 0.2 0.2 {}
T {src_p} -60 64 0 0 0.2 0.2 {hcenter=true}
T {src_n} -20 64 0 0 0.2 0.2 {hcenter=true}
T {ld_p} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {ld_n} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {rfout_p} 115 -46 0 1 0.2 0.2 {}
T {rfout_n} 115 -26 0 1 0.2 0.2 {}
T {mode} -115 14 0 0 0.2 0.2 {}
T {en} -115 34 0 0 0.2 0.2 {}
T {iref} -115 54 0 0 0.2 0.2 {}
T {vdd} -60 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 60 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 120 -96 0 1 0.2 0.2 {}
