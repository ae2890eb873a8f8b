model bias  cgm_bias currents for the model, normal and in GROW and kick
* ==============================================================================
* bias.sp  cgm_bias output currents into their consumers' port diodes
* ==============================================================================
.include ${header}
.include ${netlist}

* ---- consumer loads ------------------------------------------------------------
.subckt load vdd port wd=2u ngd=2 ld=2u
XM port port vdd vdd sg13_lv_pmos w={wd} l={ld} ng={ngd}
.ends load

VDD   vdd   0     {vdd}
VPD   pd    0     0
VKICK kick  0     0
VGROW grow  0     0

XBIAS vdd 0 pd kick grow t1 t2 tcm tb tdet tagc tkick cgm_bias

VM1   l1    t1    0
VM2   l2    t2    0
VM3   l3    tcm   0
VM4   l4    tb    0
VM5   l5    tdet  0
VM6   l6    tagc  0
VM7   w1    tkick 0
XL1   vdd   l1    load
XL2   vdd   l2    load
IAGC  l2    0     0.5u
XL3   vdd   l3    load
XL4   vdd   l4    load
XL5   vdd   l5    load wd=10u ngd=10
XL6   vdd   l6    load wd=10u ngd=10 ld=4u
* the kick sink draws from the conveyor input, near 0.25 V
VW1   w1    0     0.25

.control
set num_threads=1
op
let itail1 = i(vm1)
let ifix2 = i(vm2)
let icm = i(vm3)
let ibias = i(vm4)
let ibias_det = i(vm5)
let ibias_agc = i(vm6)
print itail1 ifix2 icm ibias ibias_det ibias_agc
alter vgrow dc = ${vdd}
alter vkick dc = ${vdd}
op
let itail2_grow = i(vm2)
let ikick = i(vm7)
print itail2_grow ikick
.endc
.end
