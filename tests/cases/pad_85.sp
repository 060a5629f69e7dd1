matched 3 dB pad, noise at 85 C
.include pad3db.cir
.options temp=85
* pin the sparse solver, .noise is not trusted with KLU
.options sparse
.control
set num_threads=1
noise v(out) vs lin 11 2.39e9 2.49e9
write noise.raw noise1.all noise2.all
.endc
.end
