v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=FIRE dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=SAMPLE dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PH_A dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PH_B dir=out}
T {@symname} -45 55 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
T {VDD} 5 -77 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {CLK} -75 -47 0 0 0.15 0.15 {}
T {PD} -75 -7 0 0 0.15 0.15 {}
T {FIRE} -75 33 0 0 0.15 0.15 {}
T {SAMPLE} 25 -47 0 0 0.15 0.15 {}
T {PH_A} 40 -7 0 0 0.15 0.15 {}
T {PH_B} 40 33 0 0 0.15 0.15 {}
