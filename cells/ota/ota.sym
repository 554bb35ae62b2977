v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 280 -100 280 -100 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 285 0 0 0.2 0.2 {hcenter=true}
T {Typed out by ota.py with its schematic, so edit that script.} -100 305 0 0 0.1 0.1 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 7 -120 0 -100 0 {}
T {inp} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 7 -120 20 -100 20 {}
T {inn} -95 15 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 7 100 0 120 0 {}
T {outp} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 7 100 20 120 20 {}
T {outn} 95 15 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=code4 dir=in}
L 7 -120 40 -100 40 {}
T {code4} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=code3 dir=in}
L 7 -120 60 -100 60 {}
T {code3} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=code2 dir=in}
L 7 -120 80 -100 80 {}
T {code2} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=code1 dir=in}
L 7 -120 100 -100 100 {}
T {code1} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=code0 dir=in}
L 7 -120 120 -100 120 {}
T {code0} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tsel dir=in}
L 7 -120 140 -100 140 {}
T {tsel} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vcm dir=in}
L 7 -120 160 -100 160 {}
T {vcm} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=bn dir=in}
L 7 -120 180 -100 180 {}
T {bn} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=bp dir=in}
L 7 -120 200 -100 200 {}
T {bp} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=cn dir=in}
L 7 -120 220 -100 220 {}
T {cn} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=cp dir=in}
L 7 -120 240 -100 240 {}
T {cp} -95 235 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 7 100 40 120 40 {}
T {vdd} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 100 60 120 60 {}
T {vss} 95 55 0 1 0.15 0.15 {}
