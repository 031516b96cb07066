MIM array against sixteen kit units at 1 MHz
* Each side has its own 1 V source and its bottom plate on ground, so the
* array's reading holds its wiring to both plates and to the substrate.
* C = Im(I) / (2 pi f V) with V = 1.

Varray top 0 dc 0 ac 1
Xdut top 0 spec_mimarray

Vkit kit 0 dc 0 ac 1
XK1 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK2 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK3 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK4 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK5 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK6 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK7 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK8 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK9 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK10 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK11 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK12 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK13 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK14 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK15 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XK16 kit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.control
ac lin 1 1meg 1meg
let f = real(frequency)
let c_array_pf = imag(-i(varray)) / (2 * pi * f) * 1e12
let c_kit_pf = imag(-i(vkit)) / (2 * pi * f) * 1e12
let ratio = c_array_pf / c_kit_pf
print c_array_pf c_kit_pf ratio
.endc
.end
