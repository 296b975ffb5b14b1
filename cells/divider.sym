v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VOUT dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VFB dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VREF dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {VOUT} -55 -47 0 0 0.15 0.15 {}
T {VFB} 30 -47 0 0 0.15 0.15 {}
T {VREF} -55 33 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
