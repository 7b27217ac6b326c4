level shifter of the gate driver at VLOW = -0.7 V
* ---------------------------------------------------------------------------
* level_shift.sp  Driver supply current with VLOW below ground
* ---------------------------------------------------------------------------

.param vdd = 3.3

* supplies, the driver on a source of its own
vdd   vdd   0     {vdd}
vdrv  vddd  0     {vdd}
vlow  vlow  0     -0.7
vin   pin   0     0

xbias vdd 0 vbn vbp bias_ref
xdrv  pin g vlow vddd 0 vbn gate_driver

.control
op
let idle_na = -i(vdrv) * 1e9
let gate_idle_v = v(g)
echo "shifter_idle_na = $&idle_na"
echo "gate_idle_v = $&gate_idle_v"
alter vin 3.3
op
let pulse_na = -i(vdrv) * 1e9
let gate_pulse_v = v(g)
echo "driver_pulse_na = $&pulse_na"
echo "gate_pulse_v = $&gate_pulse_v"
.endc

.end
