v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nw=@nw nl=@nl pw=@pw pl=@pl pwa=@pwa pla=@pla"
template="name=x1 nw=0.15u nl=0.13u pw=0.6u pl=0.13u pwa=0.6u pla=0.13u"
}
V {}
S {}
E {}
L 4 -40 -10 -16 -10 {}
L 4 -40 10 -16 10 {}
A 4 -45 0 32 321 78 {}
A 4 -20 40.6 60.6 42.1 47.9 {}
A 4 -20 -40.6 60.6 270 47.9 {}
A 4 30 0 5 0 360 {}
L 4 35 0 50 0 {}
L 4 0 -50 0 -17 {}
L 4 0 17 0 50 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@name} -40 -30 0 0 0.2 0.2 {}
T {A} -35 -22 0 0 0.15 0.15 {}
T {B} -35 12 0 0 0.15 0.15 {}
T {p @pwa/@pla, @pw/@pl} 5 -35 0 0 0.15 0.15 {layer=13}
T {n @nw/@nl} 5 25 0 0 0.15 0.15 {layer=13}
