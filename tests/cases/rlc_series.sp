series RLC between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in a 10
l1 a b 5n
c1 b out 0.8p
v2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 991 0.1e9 10e9
write sp.raw
.endc
.end
