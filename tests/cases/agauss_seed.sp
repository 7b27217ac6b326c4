agauss draw of one mismatch sample
* ---------------------------------------------------------------------------
* agauss_seed.sp  One agauss parameter, printed
* ---------------------------------------------------------------------------

.param draw = agauss(0, 1, 1)

vdraw  a  0  {draw}
rdraw  a  0  1k

.control
op
echo "draw = $&v(a)"
.endc

.end
