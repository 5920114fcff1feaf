v {xschem version=3.4.7 file_version=1.2

* Test input: the Donquad symbol with its lp and bp pins in each
* other's place in the pin order.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -120 140 -120 {}
L 4 -140 120 140 120 {}
L 4 -140 -120 -140 120 {}
L 4 140 -120 140 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -162.5 -62.5 -157.5 -57.5 {name=iref dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vcm dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=in dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=bp dir=out}
B 5 157.5 -42.5 162.5 -37.5 {name=lp dir=out}
B 5 157.5 -2.5 162.5 2.5 {name=hp dir=out}
B 5 -162.5 -42.5 -157.5 -37.5 {name=code0 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=code1 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=code2 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=code3 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=code4 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=code5 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=range dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=pd dir=in}
L 7 0 -140 0 -120 {}
T {vdd} 4 -116 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
T {vss} 4 104 0 0 0.2 0.2 {}
L 7 -160 -60 -140 -60 {}
T {iref} -135 -66 0 0 0.2 0.2 {}
L 7 -160 -80 -140 -80 {}
T {vcm} -135 -86 0 0 0.2 0.2 {}
L 7 -160 -100 -140 -100 {}
T {in} -135 -106 0 0 0.2 0.2 {}
L 7 140 -40 160 -40 {}
T {lp} 135 -46 0 1 0.2 0.2 {}
L 7 140 -20 160 -20 {}
T {bp} 135 -26 0 1 0.2 0.2 {}
L 7 140 0 160 0 {}
T {hp} 135 -6 0 1 0.2 0.2 {}
L 7 -160 -40 -140 -40 {}
T {code0} -135 -46 0 0 0.2 0.2 {}
L 7 -160 -20 -140 -20 {}
T {code1} -135 -26 0 0 0.2 0.2 {}
L 7 -160 0 -140 0 {}
T {code2} -135 -6 0 0 0.2 0.2 {}
L 7 -160 20 -140 20 {}
T {code3} -135 14 0 0 0.2 0.2 {}
L 7 -160 40 -140 40 {}
T {code4} -135 34 0 0 0.2 0.2 {}
L 7 -160 60 -140 60 {}
T {code5} -135 54 0 0 0.2 0.2 {}
L 7 -160 80 -140 80 {}
T {range} -135 74 0 0 0.2 0.2 {}
L 7 -160 100 -140 100 {}
T {pd} -135 94 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 100 -140 0 0 0.2 0.2 {}
