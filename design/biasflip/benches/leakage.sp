switch leakage, power switch off with 3.3 V across it in both polarities
* ---------------------------------------------------------------------------
* leakage.sp  Off-state current of the flip switch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------

.param vdd      = 3.3
.param vacross  = 3.3
.param vrect_dc = 3.3
.param lx_high  = 1

* supplies
vdd   vdd   0     {vdd}
vrect vrect 0     {vrect_dc}

* switch terminals, swapped by lx_high
vlx   lx    0     {vacross*lx_high}
vvn   vn    0     {vacross*(1-lx_high)}

* In DC the inductor holds VP at LX, so VP gets its own source at the LX level
* and only the LX current is measured.
vvp   vp    0     {vacross*lx_high}

* gate held on VLOW
vg    g     vlow  0

xdut  lx vn g vlow vrect 0 power_switch

* ---------------------------------------------------------------------------
* Both polarities
* ---------------------------------------------------------------------------

.control
op
let lx_high_na = abs(i(vlx))*1e9
print lx_high_na
set lx_high_figure = "$&lx_high_na"

alterparam lx_high = 0
reset
op
let vn_high_na = abs(i(vlx))*1e9
print vn_high_na

let lx_high_again = $lx_high_figure
let switch_na = (lx_high_again + vn_high_na + abs(lx_high_again - vn_high_na))/2
print switch_na
.endc

.end
