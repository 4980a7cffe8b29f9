v {xschem version=3.4.5 file_version=1.2}
G {type=diode
format="@spiceprefix@name @@WELL @@WELL @@SUB isolbox l=@l w=@w"
template="name=D1
spiceprefix=X
l=10u
w=10u"
}
V {}
S {}
E {}
T {------------------------------------------------
well_diode.sym  NWell to substrate junction
------------------------------------------------} -60 -100 0 0 0.15 0.15 {hide=true}
T {The kit's ddnwpsub, reached through its isolbox with the
isolated p-well shorted to the NWell, which leaves exactly
ddnwpsub at l x w. The sign-off tool takes isolbox as a
kit device but not ddnwpsub.} -60 -170 0 0 0.15 0.15 {hide=true}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
P 4 4 0 -5 -10 5 10 5 0 -5 {fill=true}
B 5 -2.5 -32.5 2.5 -27.5 {name=WELL dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=SUB dir=inout sim_pinnumber=2}
T {@name} 15 -20 0 0 0.2 0.2 {}
T {ddnwpsub} 15 -5 0 0 0.2 0.2 {}
T {@l x @w} 15 10 0 0 0.2 0.2 {}
