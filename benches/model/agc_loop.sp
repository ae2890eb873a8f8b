model agc loop  AGC loop of the model in the envelope domain, broken for AC
* ==============================================================================
* agc_loop.sp  loop gain of the AGC about its settled amplitude
* ==============================================================================
* LDC closes the loop at DC, so the operating point is the settled one; CIN
* drives trim_in for AC, and the return ratio is -v(trim_out)/v(trim_in).
LDC   trim_out trim_in 1meg
CIN   trim_in  drive   1
VAC   drive    0       0 ac 1
NLOOP trim_in trim_out amp agc_loop
* ngspice drops an OSDI model's first parameter when it follows the parenthesis
* directly, hence the space
.model agc_loop quadosc_agc_loop( ${params})

.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(trim_out) v(amp)
ac dec 40 100 10meg
let ret = -v(trim_out) / v(trim_in)
wrdata agc_loop.txt real(ret) imag(ret)
.endc
.end
