bridge with an instance of a cell that no netlist defines
* ---------------------------------------------------------------------------
* ngspice_error.sp  Deck that ngspice must refuse
* ---------------------------------------------------------------------------

vrect vrect 0 1.0
vp    vp    0 2.0
vn    vn    0 0

xdut  vp vn vrect 0 bridge
xlost vp vn missing_cell

.op
.print op v(vp)
.end
