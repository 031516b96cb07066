mirror ratio at equal drain voltages
* OUT is forced to the diode's own voltage, so both sides see the same VDS.
.param iref = 20u

Vdd vdd 0 {vdd}
Iref vdd in {iref}
Eforce force 0 in 0 1
Vsense force out 0
Xdut in out 0 0 mir_nlvt_1to4_cc_d1

.control
op
let ratio = i(vsense) / @iref[dc]
print ratio
.endc
.end
