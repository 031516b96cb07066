[rcv1.corner.tt]
voc_kit = 0.31
voc_tempco = "low"
