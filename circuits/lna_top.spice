.subckt lna_top IN OUT TEST DET VDD VDDO VSS
XCORE IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 G G lna_core
XBIAS VDD VSS VBN VBP VCAS VREF VG1 IN lna_bias
XDET OUT TEST_GATE DET VDD VSS VBN lna_det
XDECAP VDD VDDO VSS lna_decap
XESD IN OUT TEST DET TEST_GATE VDD VSS lna_esd
.ends lna_top
