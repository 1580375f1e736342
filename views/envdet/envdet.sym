v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in sim_pinnumber=1}
L 7 -100 -20 -80 -20 {}
T {INP} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {INN} -75 15 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out sim_pinnumber=3}
L 7 100 -20 80 -20 {}
T {OUTP} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out sim_pinnumber=4}
L 7 100 20 80 20 {}
T {OUTN} 75 15 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=5}
L 7 0 -60 0 -40 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=6}
L 7 0 60 0 40 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
