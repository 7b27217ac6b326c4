sr_hold latch on its own
* ---------------------------------------------------------------------------
* sr_hold.sp  Truth table, keeper current and held-node capacitance
* ---------------------------------------------------------------------------

.param vdd = 3.3

* supplies and bias
vdd   vdd   0     {vdd}
xbias vdd 0 vbn vbp bias_ref

* latch under test
* S sets at 10 us, R resets at 30 us, both are high from 61 us to 62 us,
* R alone to 64 us, S sets again at 80 us, then the latch holds to 1 ms.
vs    s     0     pwl(0 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u 0
+                     80u 0 80.01u {vdd} 82u {vdd} 82.01u 0)
vr    r     0     pwl(0 0 30u 0 30.01u {vdd} 32u {vdd} 32.01u 0 61u 0 61.01u {vdd} 64u {vdd} 64.01u 0)
xl    s r q qb vdd 0 vbn vbp sr_hold

* charge into the held node
* 0.2 uA for 100 ns at 100 us lifts QB of the set latch by 20 fC over its
* capacitance, well short of Q's threshold.
iq    0     qb    pwl(0 0 100u 0 100.001u 0.2u 100.1u 0.2u 100.101u 0)

* keeper current
* A second latch with S and R low has its held node forced by a source.
vqk   qk    0     0.5
xk    0 0 qkq qk vdd 0 vbn vbp sr_hold

* the step hold of the latch is 1 us, the longest one the flip bench may take
.tran 10n 1m 0 1u

.control
run
meas tran q_set     find v(q)  at=20u
meas tran qb_set    find v(qb) at=20u
meas tran q_reset   find v(q)  at=40u
meas tran qb_reset  find v(qb) at=40u
meas tran q_both    find v(q)  at=61.5u
meas tran qb_both   find v(qb) at=61.5u
meas tran q_after   find v(q)  at=70u
meas tran qb_after  find v(qb) at=70u
meas tran q_held    find v(q)  at=1m
meas tran qb_before find v(qb) at=99.9u
meas tran qb_lift   find v(qb) at=100.1u
let lift = qb_lift - qb_before
let qb_cap_ff = 0.2e-6 * 100e-9 / lift * 1e15
echo "qb_cap_ff = $&qb_cap_ff"
set cap = "$&qb_cap_ff"

* QB forced low holds Q high, so the keeper pulls QB down; forced high, up
* Each op opens a plot of its own, so the figures pass on as variables.
op
let sink_na = -i(vqk) * 1e9
echo "keeper_sink_na = $&sink_na"
set sink = "$&sink_na"
alter vqk 2.8
op
let source_na = i(vqk) * 1e9
echo "keeper_source_na = $&source_na"

* one step of 1 us with S and R low moves QB by at most this much
let keeper_max = max($sink, source_na)
let hold_step_mv = keeper_max * 1e-9 * 1e-6 / ($cap * 1e-15) * 1e3
echo "hold_step_mv = $&hold_step_mv"
.endc

.end
