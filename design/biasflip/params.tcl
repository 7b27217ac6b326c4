# ---------------------------------------------------------------------------
# params.tcl  Device sizes of the biasflip cells
# ---------------------------------------------------------------------------
# Read by the Magic layout scripts, the xschem netlister and the benches.
# Lengths and widths in um, diode areas as drawn width times length.

# bridge diodes, 400 um2 each
set bridge_diode_w      20
set bridge_diode_l      20

# lx clamp diodes, 200 um2 each
set clamp_diode_w       10
set clamp_diode_l       20

# flip switch, each of the two transistors
set switch_w            1100
set switch_l            0.5
set switch_fingers      44

# body selector, each of the two transistors
set select_w            10
set select_l            0.5
set select_fingers      2
