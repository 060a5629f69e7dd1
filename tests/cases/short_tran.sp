RC transient stopped early
vs vsrc 0 pwl 0 0 10n 1.2
r1 vsrc vout 1k
c1 vout 0 1p
.control
set num_threads=1
stop when time > 400n
tran 1n 1u
write tran.raw
.endc
.end
