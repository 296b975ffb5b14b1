v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nw=@nw nl=@nl pw=@pw pl=@pl inw=@inw ipw=@ipw"
template="name=x1 nw=3u nl=0.45u pw=0.5u pl=0.45u inw=0.5u ipw=1u"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -30 15 -10 15 {}
L 4 -10 15 -10 -15 {}
L 4 -10 -15 10 -15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=OUT dir=out}
B 5 57.5 7.5 62.5 12.5 {name=OUTB dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VH dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {IN} -37 -6 0 0 0.15 0.15 {}
T {OUT} 15 -16 0 0 0.15 0.15 {}
T {OUTB} 8 4 0 0 0.15 0.15 {}
T {VDD} -34 -38 0 0 0.12 0.12 {}
T {VH} 12 -38 0 0 0.12 0.12 {}
T {n @nw/@nl, p @pw/@pl} -40 62 0 0 0.13 0.13 {layer=13}
T {inv @inw/@ipw} -40 72 0 0 0.13 0.13 {layer=13}
