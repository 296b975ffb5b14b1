v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nw=@nw nl=@nl pw=@pw pl=@pl pwa=@pwa pla=@pla"
template="name=x1 nw=0.15u nl=0.13u pw=0.9u pl=0.13u pwa=0.9u pla=0.13u"
}
V {}
S {}
E {}
L 4 -40 -20 -16 -20 {}
L 4 -40 0 -11 0 {}
L 4 -40 20 -16 20 {}
A 4 -56 0 45 318.2 83.6 {}
A 4 -22 49.1 79.1 38.4 51.6 {}
A 4 -22 -49.1 79.1 270 51.6 {}
A 4 45 0 5 0 360 {}
L 4 50 0 60 0 {}
L 4 0 -50 0 -27 {}
L 4 0 27 0 50 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@name} -40 -48 0 0 0.2 0.2 {}
T {A} -35 -32 0 0 0.15 0.15 {}
T {B} -35 -12 0 0 0.15 0.15 {}
T {C} -35 8 0 0 0.15 0.15 {}
T {p @pwa/@pla, @pw/@pl} 5 -45 0 0 0.15 0.15 {layer=13}
T {n @nw/@nl} 5 35 0 0 0.15 0.15 {layer=13}
