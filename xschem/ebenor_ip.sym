v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -40 80 -40 100 {}
L 4 40 -100 40 -80 {}
L 4 100 -40 120 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -40 -100 -40 -80 {}
L 4 40 80 40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfin dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=src dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=ld dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=rfout dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=mode dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=iref dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {rfin} -95 -46 0 0 0.2 0.2 {}
T {src} -40 64 0 0 0.2 0.2 {hcenter=true}
T {ld} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {rfout} 95 -46 0 1 0.2 0.2 {}
T {mode} -95 14 0 0 0.2 0.2 {}
T {en} -95 34 0 0 0.2 0.2 {}
T {iref} -95 54 0 0 0.2 0.2 {}
T {vdd} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 -96 0 1 0.2 0.2 {}
