* Grenlo generator mismatch: VBIAS of grenlo_bias alone, one mismatch sample a run
* (design review F2, P2). signoff runs it for 30 fixed seeds at tt; the project row holds the
* standard deviation of vbias_mv between 0.5 mV (a zero sigma means no mismatch was drawn: the
* kit's mm_ok gate, P2) and 5 mV (the budget that the matching-sized devices buy). EN high as
* a DC source; the outputs unloaded, since the LNA's gate draws no DC through Rb.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XB vdd 0 en vbias vcas vbp grenlo_bias
.control
set num_threads=1
op
let vbias_mv = v(vbias) * 1000
let vcas_mv = v(vcas) * 1000
print vbias_mv vcas_mv
.endc
.end
