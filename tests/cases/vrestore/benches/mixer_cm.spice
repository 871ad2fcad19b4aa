* ---- mixer_cm.spice: the test root's mixer common mode, node vcm ----
* The stub load's RL returns to vcm, so only its AC ground counts here.
VCM vcm 0 {0.9 + 0}
