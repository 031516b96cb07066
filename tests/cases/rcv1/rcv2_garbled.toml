[rcv2.pair
dev = nfet_03v3_nvt
