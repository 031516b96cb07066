# RCV-2 sizes in the layout that cabix size rcv1 --rcv2 reads: the planning pair at its planning bias

[rcv2.pair]
dev = "nfet_03v3_nvt"
w = 4.0
l = 0.9
fingers = 2

[rcv2.corner.tt]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3

[rcv2.corner.tt_cold]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3

[rcv2.corner.tt_hot]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3

[rcv2.corner.ss_cold]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3

[rcv2.corner.ss_hot]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3

[rcv2.corner.ff_cold]
vgs1 = 0.0
vds1 = 0.5
vsb1 = 0.3
