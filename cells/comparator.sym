v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SAMPLE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VFB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=DECIDE dir=out}
T {@symname} -50 15 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {SAMPLE} -75 -47 0 0 0.15 0.15 {}
T {VFB} -75 -7 0 0 0.15 0.15 {}
T {VREF} -75 33 0 0 0.15 0.15 {}
T {DECIDE} 30 -7 0 0 0.15 0.15 {}
