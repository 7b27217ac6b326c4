divider whose operating point goes through source stepping
* ---------------------------------------------------------------------------
* source_stepping.sp  Divider forced through source stepping
* ---------------------------------------------------------------------------

* With the first iteration and gmin stepping turned off, the operating
* point goes through source stepping. ngspice 45 then keeps the 1e-10 S of
* gmin from b to ground for the whole transient, which holds b at
* 3.3 V * 1 nS / 2.1 nS = 1.571 V instead of 1.65 V.
vsupply a 0 3.3
rtop    a b 1g
rbottom b 0 1g

.options gmin=1e-10 noopiter gminsteps=0
.tran 1u 10u

.control
run
meas tran divided_v find v(b) at=5u
.endc

.end
