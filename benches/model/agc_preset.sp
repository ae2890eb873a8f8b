model agc preset  AGC trim current at its preset
* ==============================================================================
* agc_preset.sp  AGC trim into MCBTA2's port diode, agc_run low
* ==============================================================================
.include ${header}
.include ${netlist}

VDD   vdd   0     {vdd}
VPD   pd    0     0
VRUN  run   0     0
VFAST fast  0     0
IB    ibias 0     ${ibias_agc}
VREF  vref  0     0.5
VDET  vdet  0     0.5

VMT   l2    itrim 0
XL2   l2    l2    vdd vdd sg13_lv_pmos w=2u l=2u ng=2
IFIX  l2    0     ${ifix2}

XAGC  vdd 0 pd run fast vdet vref ibias itrim agc

.control
set num_threads=1
op
let itrim_pre = i(vmt)
print itrim_pre
.endc
.end
