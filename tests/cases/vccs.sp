one-way transconductor between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in 0 100
g1 out 0 in 0 0.1
r2 out 0 100
v2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 3 1e9 3e9
write sp.raw
.endc
.end
