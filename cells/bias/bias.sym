v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 200 -100 200 -100 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
T {Typed out by bias.py with its schematic, so edit that script.} -100 225 0 0 0.1 0.1 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=code4 dir=in}
L 7 -120 0 -100 0 {}
T {code4} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=code3 dir=in}
L 7 -120 20 -100 20 {}
T {code3} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=code2 dir=in}
L 7 -120 40 -100 40 {}
T {code2} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=code1 dir=in}
L 7 -120 60 -100 60 {}
T {code1} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=code0 dir=in}
L 7 -120 80 -100 80 {}
T {code0} -95 75 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=bn dir=out}
L 7 100 0 120 0 {}
T {bn} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=bp dir=out}
L 7 100 20 120 20 {}
T {bp} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=cn dir=out}
L 7 100 40 120 40 {}
T {cn} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=cp dir=out}
L 7 100 60 120 60 {}
T {cp} 95 55 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vcm dir=out}
L 7 100 80 120 80 {}
T {vcm} 95 75 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=ibuf dir=inout}
L 7 100 100 120 100 {}
T {ibuf} 95 95 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=icmp dir=inout}
L 7 100 120 120 120 {}
T {icmp} 95 115 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=vdd dir=inout}
L 7 100 140 120 140 {}
T {vdd} 95 135 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
L 7 100 160 120 160 {}
T {vss} 95 155 0 1 0.15 0.15 {}
