# ---------------------------------------------------------------------------
# cli.py  The lectern-flip command
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from lectern_flip import kit

ROOT   = kit.ROOT
REPORT = ROOT / "build" / "sizing"

# exit status
AGREE   = 0
DIFFER  = 1
BROKEN  = 2


# ---------------------------------------------------------------------------
# size
# ---------------------------------------------------------------------------

def size(arguments):
    from lectern_flip import gmid, render, sizing

    tables = gmid.load()
    sizes = sizing.size(tables)
    render.write_params(sizes, arguments.params)
    render.write_bench_sizes(sizes, arguments.bench)
    text = report(sizes)
    folder = Path(arguments.report)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text + "\n")
    print(text)
    print(f"lectern-flip size: wrote {arguments.params}, {arguments.bench} and {folder / 'report.txt'}")
    return AGREE


def report(sizes):
    switch, comparator, pulse, blanking = sizes.switch, sizes.comparator, sizes.pulse, sizes.blanking
    lines = [
        "Sizes of the biasflip cells:", "",
        f"{'flip switch':22} {switch.width_um:g}/{switch.length_um:g} um in {switch.fingers} fingers, "
        f"Ron {switch.on_ss_hot_ohm:.2f} Ohm at ss_hot and {switch.on_tt_ohm:.2f} Ohm at tt, "
        f"leakage {switch.leakage_a * 1e9:.2f} nA at ff_hot, gate charge {switch.gate_charge_c * 1e12:.1f} pC",
        f"{'comparator branch':22} {comparator.current_a * 1e9:g} nA, delay "
        f"{comparator.delays_s[comparator.slowest] * 1e6:.2f} us at {comparator.slowest}",
    ]
    for terminal, replica in sizes.replicas.items():
        trips = replica.trips_a
        lags = replica.lags_s
        lines.append(f"{terminal + ' replica':22} {replica.side_um:g} x {replica.side_um:g} um at "
                     f"{replica.current_a * 1e9:g} nA, trips at {trips['tt'] * 1e6:.2f} uA at tt "
                     f"({min(trips.values()) * 1e6:.2f} to {max(trips.values()) * 1e6:.2f} uA), lag "
                     f"{min(lags.values()) * 1e6:+.0f} to {max(lags.values()) * 1e6:+.0f} us, "
                     f"worst at {replica.worst[0]}, Voc {replica.worst[1]:g} V")
    thresholds = sizes.trips
    lowest, highest = min(thresholds, key=thresholds.get), max(thresholds, key=thresholds.get)
    lines.append(f"{'reader trip':22} {thresholds['tt']:.3f} V at tt, {thresholds[lowest]:.3f} V at {lowest} "
                 f"to {thresholds[highest]:.3f} V at {highest}")
    for name, delay in (("flip pulse timeout", pulse), ("blanking", blanking)):
        lines.append(f"{name:22} MIM {delay.side_um} x {delay.side_um} um, {delay.current_a * 1e9:g} nA, "
                     f"{delay.widths_s[delay.fastest] * 1e6:.1f} us at {delay.fastest} to "
                     f"{delay.widths_s[delay.slowest] * 1e6:.1f} us at {delay.slowest}, spread {delay.spread:.2f}")
    if switch.runner_up:
        runner = switch.runner_up
        lines.append(f"{'switch runner-up':22} {runner.width_um:g}/{runner.length_um:g} um, "
                     f"merit {runner.merit_w * 1e6:.2f} uW against {switch.merit_w * 1e6:.2f} uW")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# predict
# ---------------------------------------------------------------------------

def predict(arguments):
    from lectern_flip import compare, source

    steps = 32
    grid = [source.VRECT_MIN_V + (source.VRECT_MAX_V - source.VRECT_MIN_V) * step / (steps - 1) for step in range(steps)]
    folder = Path(arguments.report)
    folder.mkdir(parents=True, exist_ok=True)
    texts = []
    for voc in source.VOC_V:
        bridge, biasflip, gammas, _ = compare.model(arguments.corner, arguments.params, voc_v=voc)
        rows = [(value, bridge(value).power_w * 1e6, biasflip(value).power_w * 1e6, *gammas(value))
                for value in grid]
        lines = [f"Predicted power into VRECT at {arguments.corner}, Voc {voc:g} V:", "",
                 f"{'VRECT':>6} {'bridge uW':>10} {'bias-flip uW':>13} {'gamma rise':>11} {'gamma fall':>11}"]
        lines += [f"{value:6.3f} {bridge_uw:10.2f} {flip_uw:13.2f} {rise:11.3f} {fall:11.3f}"
                  for value, bridge_uw, flip_uw, rise, fall in rows]
        best_bridge = max(rows, key=lambda row: row[1])
        best_flip = max(rows, key=lambda row: row[2])
        lines += ["", f"Voc {voc:g} V: best bridge {best_bridge[1]:.2f} uW at {best_bridge[0]:.3f} V, "
                      f"best bias-flip {best_flip[2]:.2f} uW at {best_flip[0]:.3f} V, "
                      f"ratio {best_flip[2] / best_bridge[1]:.2f} before control power", ""]
        texts.append("\n".join(lines))
        _plot(rows, folder / f"predict_{arguments.corner}_{voc:g}v.png", arguments.corner, voc)
    text = "\n".join(texts)
    print(text)
    (folder / f"predict_{arguments.corner}.txt").write_text(text + "\n")
    return AGREE


def _plot(rows, path, corner, voc):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot([row[0] for row in rows], [row[1] for row in rows], label="full bridge")
    axes.plot([row[0] for row in rows], [row[2] for row in rows], label="bias-flip")
    axes.set_xlabel("VRECT (V)")
    axes.set_ylabel("power into VRECT (uW)")
    axes.set_title(f"Predicted power at {corner}, Voc {voc:g} V")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# compare
# ---------------------------------------------------------------------------

def compare(arguments):
    from lectern_flip import compare as proof

    rows, flips, balance = proof.run(arguments.corner, arguments.params)
    text = proof.report(rows, flips, balance)
    print(text)
    folder = Path(arguments.report)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"compare_{arguments.corner}.txt").write_text(text + "\n")
    verdict = proof.passed(rows)
    print(f"lectern-flip compare: {'PASS' if verdict else 'FAIL'}")
    return AGREE if verdict else DIFFER


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    from lectern_flip import render

    parser = argparse.ArgumentParser(prog="lectern-flip", description="Sizing tool of the biasflip rectifier.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("size", size, "size the cells and write the parameter files"),
                                 ("predict", predict, "power against VRECT of both rectifiers"),
                                 ("compare", compare, "predicted power against ngspice on the power stage")):
        command = commands.add_parser(name, help=text)
        command.set_defaults(function=function)
        command.add_argument("--params", default=render.PARAMS)
        command.add_argument("--report", default=REPORT)
        if name == "size":
            command.add_argument("--bench", default=render.BENCH)
        else:
            command.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    # Any refusal or crash is BROKEN, so that a caller never reads a run
    # that could not finish as a comparison that merely differs.
    try:
        return arguments.function(arguments)
    except Exception as error:
        print(f"lectern-flip {arguments.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return BROKEN


if __name__ == "__main__":
    sys.exit(main())
