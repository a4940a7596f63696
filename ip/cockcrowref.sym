v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in sim_pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM0 dir=in sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM1 dir=in sim_pinnumber=5}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM2 dir=in sim_pinnumber=6}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM3 dir=in sim_pinnumber=7}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM4 dir=in sim_pinnumber=8}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM5 dir=in sim_pinnumber=9}
B 5 117.5 -2.5 122.5 2.5 {name=VREF dir=out sim_pinnumber=10}
T {VDD} -12 -96 0 0 0.2 0.2 {}
T {VSS} -12 104 0 0 0.2 0.2 {}
T {EN} -95 -67 0 0 0.2 0.2 {}
T {TRIM0} -95 -27 0 0 0.2 0.2 {}
T {TRIM1} -95 -7 0 0 0.2 0.2 {}
T {TRIM2} -95 13 0 0 0.2 0.2 {}
T {TRIM3} -95 33 0 0 0.2 0.2 {}
T {TRIM4} -95 53 0 0 0.2 0.2 {}
T {TRIM5} -95 73 0 0 0.2 0.2 {}
T {VREF} 95 -7 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
