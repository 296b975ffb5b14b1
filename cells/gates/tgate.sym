v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nw=@nw nl=@nl pw=@pw pl=@pl"
template="name=x1 nw=0.15u nl=0.13u pw=0.15u pl=0.13u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -12 -20 12 {}
L 4 20 -12 20 12 {}
L 4 -20 -12 20 12 {}
L 4 -20 12 20 -12 {}
L 4 0 -30 0 -8 {}
A 4 0 13 5 0 360 {}
L 4 0 18 0 30 {}
L 4 30 -50 30 -40 {}
L 4 30 40 30 50 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=EN dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=ENB dir=in}
B 5 27.5 -52.5 32.5 -47.5 {name=VDD dir=inout}
B 5 27.5 47.5 32.5 52.5 {name=VSS dir=inout}
T {@name} -40 -30 0 0 0.2 0.2 {}
T {A} -38 -14 0 0 0.15 0.15 {}
T {B} 30 -14 0 0 0.15 0.15 {}
T {EN} 4 -30 0 0 0.15 0.15 {}
T {ENB} 4 20 0 0 0.15 0.15 {}
T {n @nw/@nl} -40 32 0 0 0.15 0.15 {layer=13}
T {p @pw/@pl} -40 42 0 0 0.15 0.15 {layer=13}
