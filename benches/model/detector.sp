model detector  amplitude detector gain, reference and filters for the model
* ==============================================================================
* detector.sp  amp_detector on quadrature input currents, then its poles
* ==============================================================================
* The inputs carry the core's detector copies of a 1.0 uA output amplitude, which
* steps to 1.1 uA halfway. The detector copies are push-pull with no standing
* current, so plain sine current sources stand in for them. The amplitude ramps
* up over the first microsecond, so that no DC step upsets the input servos.
.include ${header}
.include ${netlist}

* ---- supply, bias and reference -----------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
IB    ibias 0     ${ibias_det}
IREF  0     iref_s 1u
RREF  iref_s 0    100meg
VMI   iref_s iref 0

* ---- quadrature input currents ---------------------------------------------------------
VAMP  amp   0     pwl(0 0 1u ${amp_a} ${tstep} ${amp_a} {${tstep}+50n} ${amp_b})
BDI   idet_i 0    i = ${kdet_i} * v(amp) * sin(2 * pi * ${freq} * time)
BDQ   idet_q 0    i = ${kdet_q} * v(amp) * cos(2 * pi * ${freq} * time)
RDI   idet_i 0    100meg
RDQ   idet_q 0    100meg

XDET  vdd 0 pd idet_i idet_q iref ibias vdet vref near good amp_detector
CVD   vdet  0     10f
CVR   vref  0     10f

* ---- AC drives for the poles -------------------------------------------------------
IAD   0     vdet  0 ac 0
IAC   0     xdet.vcmp 0 ac 0
IAR   0     vref  0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n ${tstop} 0 20n
meas tran vdet_a avg v(vdet) from=${ta0} to=${ta1}
meas tran vdet_b avg v(vdet) from=${tb0} to=${tb1}
meas tran vref_v avg v(vref) from=${tb0} to=${tb1}
meas tran iref_v avg i(vmi) from=${tb0} to=${tb1}
print vdet_a vdet_b vref_v iref_v

* ---- poles about the quiet operating point ------------------------------------------------
op
alter @iad[acmag] = 1
ac dec 10 10k 10meg
wrdata ac_vdet.txt real(v(vdet)) imag(v(vdet))
alter @iad[acmag] = 0
alter @iac[acmag] = 1
ac dec 10 10k 10meg
wrdata ac_vcmp.txt real(v(xdet.vcmp)) imag(v(xdet.vcmp)) real(v(xdet.cmp_in)) imag(v(xdet.cmp_in))
alter @iac[acmag] = 0
alter @iar[acmag] = 1
ac dec 10 10k 10meg
wrdata ac_vref.txt real(v(vref)) imag(v(vref))
.endc
.end
