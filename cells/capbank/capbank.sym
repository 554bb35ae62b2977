v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 120 -100 120 -100 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
T {Typed out by capbank.py with its schematic, so edit that script.} -100 145 0 0 0.1 0.1 {}
B 5 117.5 -2.5 122.5 2.5 {name=ap dir=inout}
L 7 100 0 120 0 {}
T {ap} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=an dir=inout}
L 7 100 20 120 20 {}
T {an} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=bp dir=inout}
L 7 100 40 120 40 {}
T {bp} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=bn dir=inout}
L 7 100 60 120 60 {}
T {bn} 95 55 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 7 -120 0 -100 0 {}
T {inp} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 7 -120 20 -100 20 {}
T {inn} -95 15 0 0 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
L 7 100 80 120 80 {}
T {vss} 95 75 0 1 0.15 0.15 {}
