v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in sim_pinnumber=1}
L 7 -100 -40 -80 -40 {}
T {INP} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in sim_pinnumber=2}
L 7 -100 0 -80 0 {}
T {INN} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out sim_pinnumber=3}
L 7 100 -40 80 -40 {}
T {OUTP} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=out sim_pinnumber=4}
L 7 100 0 80 0 {}
T {OUTN} 75 -5 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=5}
L 7 0 -80 0 -60 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
L 7 0 80 0 60 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GLO dir=in sim_pinnumber=7}
L 7 -100 40 -80 40 {}
T {GLO} -75 35 0 0 0.2 0.2 {}
