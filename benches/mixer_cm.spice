* ---- mixer_cm.spice: the mixer's common mode, node vcm ----
* Fixed at every corner: the mixer sets it, not the macro's supply. 0.9 V leaves the load's
* 0.5 mA tail 0.1 V above its VDS,sat at ss_cold (design/mixload_notes.md section 7).
VCM vcm 0 {0.9 + 0}
