rppd noise against an ideal resistor of the same value
.lib cornerRES.lib res_typ
.options sparse
Vdrive drive 0 dc 0 ac 1
Xkit drive middle 0 rppd w=1u l=5u b=0
Rideal middle 0 {rvalue}
.param rvalue = 1354.6
.control
set num_threads=1
noise v(middle) Vdrive lin 1 1e9 1e9 1
print onoise_n.xkit.nr1 onoise_rideal
.endc
.end
