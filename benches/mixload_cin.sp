* Grenlo mixload_cin bench: the mixer load grenlo_mixload alone, as the LNA's drain tank sees it
* Prints cin_ff, the pair's input capacitance at IN at 2.45 GHz (Im(Y_in)/omega, Y_in = I/V at IN,
* so RA and the routing to IN count too); vtail_mv and vin_mv, the DC of the pair's common source
* and of IN; idd_ua, the load's supply current (tail and its bias branch); vcm_drop_mv, how far
* VCM may fall before idd_ua falls by 5 % (the tail's headroom to triode). The post
* (python3 -m grenlo.tailcurrent) adds itail_ua, the tail device's own current, and its
* saturation margin, from the devices of the simulated netlist that join TAIL to VSS.
* Sign-off supplies the models, .param vdd, .temp and the cell's netlist (extracted when drawn).

* the load's supply (the mixer's rail, VDDM in the macro's benches) and its common mode
VDDM vddm 0 {vdd}
.include benches/mixer_cm.spice
* the test source, AC-coupled so that IN keeps the DC its own bias resistor gives it; Y_in is
* taken as I / V(IN), so the coupling capacitor drops out (1 nF, not more: a larger admittance
* leaves the branch current to the last digits of V(src) - V(IN))
VIN src 0 dc 0 ac 1
CAC src in 1n
XDUT in vcm vddm 0 grenlo_mixload

.control
set num_threads=1
op
let vtail_mv = v(xdut.tail) * 1000
let vin_mv = v(in) * 1000
let idd_ua = -i(vddm) * 1e6
print vtail_mv vin_mv idd_ua
* every MOS's terminal currents and orientation: extracted fingers have names and drain-source
* order of their own, so the post picks the tail's fingers from the netlist
show n : ide ise sdint vds vdss > mixload_op.txt
set vcm_dc = $&v(vcm)
ac lin 1 2.45g 2.45g
let yin = -i(vin) / v(in)
let cin_ff = imag(yin) / (2 * pi * 2.45e9) * 1e15
print cin_ff
* the common mode stepped down from its own value: where the supply current is 5 % below
dc vcm $vcm_dc 0.1 -0.002
let idd_dc = -i(vddm)
let idd_rel = idd_dc / idd_dc[0]
meas dc vcm_at_95 when idd_rel=0.95 cross=1
let vcm_drop_mv = ($vcm_dc - vcm_at_95) * 1000
print vcm_drop_mv
.endc
.end
