v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nw=@nw nl=@nl pw=@pw pl=@pl"
template="name=x1 nw=0.2u nl=0.13u pw=0.3u pl=0.13u"
}
V {}
S {}
E {}
L 4 -40 -30 -20 -30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -40 30 -20 30 {}
L 4 -20 -40 -20 40 {}
L 4 -20 -40 30 -40 {}
L 4 -20 40 30 40 {}
L 4 30 -40 30 40 {}
A 4 35 0 5 0 360 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=A1 dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A2 dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B1 dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=B2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@name} -40 -62 0 0 0.2 0.2 {}
T {AOI22} -12 -8 0 0 0.2 0.2 {}
T {A1} -17 -37 0 0 0.15 0.15 {}
T {A2} -17 -17 0 0 0.15 0.15 {}
T {B1} -17 3 0 0 0.15 0.15 {}
T {B2} -17 23 0 0 0.15 0.15 {}
T {p @pw/@pl} 5 -62 0 0 0.15 0.15 {layer=13}
T {n @nw/@nl} 5 50 0 0 0.15 0.15 {layer=13}
