* Grenlo power-down current: EN low, the macro's own supply, mean of the last 2 us of 8 us
* The transient starts from the EN-low operating point and must not drift (design
* review F7: a failed operating point would start a transient that is still charging).
* The mixer load has its own supply, so its tail current is not counted.
.include benches/fixture.spice
VDD vdd 0 {vdd}
VEN en 0 0
VPCHG pchg 0 0
.control
set num_threads=1
save i(vdd)
tran 5n 8u 0 20n
write pd.raw i(vdd)
.endc
.end
