resarray ratio against six kit resistors in series
* The kit's chain has the array's drawn width and body length, so only the
* extraction of the array can move the ratio away from one.
.param vtest = 0.1
.param length = 1.4

Varray array 0 {vtest}
Xdut array 0 0 res_xhpo_1p41_s6_d

Vkit kit 0 {vtest}
XK1 kit k1 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
XK2 k1 k2 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
XK3 k2 k3 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
XK4 k3 k4 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
XK5 k4 k5 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
XK6 k5 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}

.control
op
let r_array_ohm = @varray[dc] / -i(varray)
let r_kit_ohm = @vkit[dc] / -i(vkit)
let ratio = r_array_ohm / r_kit_ohm
print r_array_ohm
print r_kit_ohm
print ratio
.endc
.end
