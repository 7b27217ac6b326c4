# ---------------------------------------------------------------------------
# size_speed.py  Sizing run time against a brute switch sweep
# ---------------------------------------------------------------------------

import concurrent.futures
import re
import sys
import tempfile
import time
from pathlib import Path

from lectern_flip import gmid, sizing, standin

ROOT     = standin.ROOT
NETLISTS = ROOT / "build" / "netlist"
COUNTS   = range(4, 165, 4)

# subcircuits with the switch size as parameters
CELLS = """
.subckt flip_switch LX VN G VLOW
XMA LX G CS VLOW sky130_fd_pr__nfet_g5v0d10v5 L={sw_l} W={sw_w} nf={sw_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB VN G CS VLOW sky130_fd_pr__nfet_g5v0d10v5 L={sw_l} W={sw_w} nf={sw_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
.subckt power_switch LX VN G VLOW VRECT VSS
xswitch LX VN G VLOW flip_switch
xselect LX VN VLOW body_select
.ends
"""


def deck(length, measure):
    lines = [f"brute sweep of the switch, {measure}", f".param sw_l={length} sw_w=100 sw_nf=4",
             "vrect vrect 0 3.3"]
    if measure == "leakage":
        lines += ["vlx lx 0 3.3", "vvn vn 0 0", "vg g vlow 0"]
        probe = "abs(i(vlx))*1e9"
    else:
        # 1 mA through the closed switch, gate 3.3 V above ground
        lines += ["ilx 0 lx 1m", "vvn vn 0 0", "vg g 0 3.3"]
        probe = "v(lx)/1m/2"
    lines += ["xdut lx vn g vlow vrect 0 power_switch", ".control"]
    for count in COUNTS:
        lines += [f"alterparam sw_nf = {count}", f"alterparam sw_w = {count * sizing.FINGER_UM:g}", "reset", "op",
                  f"let {measure}_{count} = {probe}", f"print {measure}_{count}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def _run(job):
    length, measure, corner, folder = job
    path = Path(folder) / f"brute_{measure}_{length}.sp"
    path.write_text(deck(length, measure))
    cells = Path(folder) / "cells.spice"
    # leakage on the library that signoff judges the row with, as the tool does
    models = "combined" if measure == "leakage" else "ngspice"
    figures = standin.simulate(path, [cells, NETLISTS / "body_select.spice"], corner, runs=folder, models=models).figures
    return length, measure, figures


def brute(lengths):
    folder = Path(tempfile.mkdtemp(prefix="brute_", dir=ROOT / "build"))
    (folder / "cells.spice").write_text(CELLS)
    jobs = [(length, measure, corner, folder) for length in lengths
            for measure, corner in (("leakage", "ff_hot"), ("ron", "ss_hot"))]
    with concurrent.futures.ProcessPoolExecutor() as pool:
        found = list(pool.map(_run, jobs))
    best = None
    for length in lengths:
        leakage = next(figures for each, measure, figures in found if each == length and measure == "leakage")
        ron = next(figures for each, measure, figures in found if each == length and measure == "ron")
        for count in COUNTS:
            if leakage[f"leakage_{count}"] <= 8.0 and (best is None or ron[f"ron_{count}"] < best[2]):
                best = (count, length, ron[f"ron_{count}"])
    return best


def main():
    start = time.monotonic()
    tables = gmid.load(refresh=True)
    sizing.size(tables)
    cold = time.monotonic() - start

    start = time.monotonic()
    sizes = sizing.size(gmid.load())
    tool = time.monotonic() - start

    lengths = [float(length) for length in tables.lengths if length <= sizing.LONGEST_UM + gmid.TOLERANCE]
    start = time.monotonic()
    best = brute(lengths)
    sweep = time.monotonic() - start

    print(f"lectern-flip size      {tool:8.2f} s   {sizes.switch_w:g}/{sizes.switch_l:g} um, tables cached")
    print(f"with a fresh sweep     {cold:8.2f} s")
    print(f"brute ngspice sweep    {sweep:8.2f} s   {len(COUNTS) * len(lengths)} switches, "
          f"least Ron within 8 nA: {best[0]} fingers at L {best[1]:g} um, {best[2]:.2f} Ohm")
    print(f"ratio                  {sweep / tool:8.1f}, {sweep / cold:.2f} against the fresh sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
