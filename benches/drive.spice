* Drive of the wake benches: EN and PCHG reach the macro through the kit's standard-cell
* buffer sg13g2_buf_1 (its transistor netlist, from the kit's sg13g2_stdcell library that
* signoff/grenlo.toml includes), as the wake sequencer's output cells will drive them. The
* deck's 1 ns PWL edges drive en_in and pchg_in. The buffers have their own supply VDDL at
* the macro's voltage, so the macro's supply VDD carries the macro's current alone (F7).
VDDL vddl 0 {vdd}
XBEN en en_in vddl 0 sg13g2_buf_1
XBPCHG pchg pchg_in vddl 0 sg13g2_buf_1
