v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=in dir=inout}
L 7 130 -70 150 -70 {}
T {in} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=out dir=inout}
L 7 130 -50 150 -50 {}
T {out} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vcm dir=inout}
L 7 130 -30 150 -30 {}
T {vcm} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=third dir=out}
L 4 130 -10 150 -10 {}
T {third} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=trim5 dir=in}
L 4 -150 -70 -130 -70 {}
T {trim5} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=trim4 dir=in}
L 4 -150 -50 -130 -50 {}
T {trim4} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=trim3 dir=in}
L 4 -150 -30 -130 -30 {}
T {trim3} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=trim2 dir=in}
L 4 -150 -10 -130 -10 {}
T {trim2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=trim1 dir=in}
L 4 -150 10 -130 10 {}
T {trim1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=trim0 dir=in}
L 4 -150 30 -130 30 {}
T {trim0} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=tm dir=in}
L 4 -150 50 -130 50 {}
T {tm} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=half dir=in}
L 4 -150 70 -130 70 {}
T {half} -125 66 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VDD dir=inout}
L 7 130 10 150 10 {}
T {VDD} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VSS dir=inout}
L 7 130 30 150 30 {}
T {VSS} 125 26 0 1 0.2 0.2 {}
