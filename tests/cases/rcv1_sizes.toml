# RCV-1 output common mode per corner in both resistor views, as cabix size rcv1 writes it
[rcv1]
id = 2.5e-05

[rcv1.corner.tt]
voc_kit = 0.31
voc_tempco = 0.31

[rcv1.corner.tt_cold]
voc_kit = 0.312
voc_tempco = 0.315

[rcv1.corner.tt_hot]
voc_kit = 0.309
voc_tempco = 0.306

[rcv1.corner.ss_cold]
voc_kit = 0.317
voc_tempco = 0.317

[rcv1.corner.ss_hot]
voc_kit = 0.311
voc_tempco = 0.308

[rcv1.corner.ff_cold]
voc_kit = 0.307
voc_tempco = 0.309

[rcv1.corner.ff_hot]
voc_kit = 0.306
voc_tempco = 0.306
