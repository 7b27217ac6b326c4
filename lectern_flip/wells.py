# ---------------------------------------------------------------------------
# wells.py  Deep n-well and isolated p-well ties of a layout
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT  = Path(__file__).resolve().parent.parent
RULES = ROOT / "design" / "biasflip" / "wells.toml"

# sky130 GDS layers
DRAWN = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap":  (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "licon":  (66, 44), "li":    (67, 20), "mcon": (67, 44), "met1": (68, 20), "via":  (68, 44),
    "met2":   (69, 20), "via2":  (69, 44), "met3": (70, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
STACK  = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"]

UNNAMED  = "(unlabelled)"
NO_PWELL = "(no p-well)"


class WellError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def _read(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise WellError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"{gds} does not read as GDS: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise WellError(f"{gds} has no cell {cell}")
    top.flatten(True)
    return layout, top


def ties(gds, cell):
    """Each deep n-well of the cell as (its net, the net of the p-well inside it)."""
    layout, top = _read(gds, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}

    # taps and the isolated p-well
    ntap = layers["tap"] & layers["nsdm"]
    ptap = layers["tap"] & layers["psdm"]
    pwell = layers["dnwell"] - layers["nwell"]
    for name, region in (("ntap", ntap), ("ptap", ptap), ("pwell", pwell)):
        l2n.register(region, name)

    # connectivity
    for region in (layers["dnwell"], layers["nwell"], ntap, ptap, pwell, *(layers[name] for name in STACK)):
        l2n.connect(region)
    l2n.connect(layers["dnwell"], layers["nwell"])
    l2n.connect(layers["nwell"], ntap)
    l2n.connect(pwell, ptap)
    for tap in (ntap, ptap):
        l2n.connect(tap, layers["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, pair in LABELS.items():
        text = l2n.make_text_layer(layout.layer(*pair), f"{name}_label")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    wells, pwells = [], []
    for net in circuit.each_net():
        name = net.name or UNNAMED
        for polygon in l2n.shapes_of_net(net, layers["dnwell"], True).each():
            wells.append((name, polygon))
        for polygon in l2n.shapes_of_net(net, pwell, True).each():
            pwells.append((name, polygon))

    found = []
    for well_name, well in wells:
        inside = {name for name, polygon in pwells if not db.Region(polygon).inside(db.Region(well)).is_empty()}
        found.append((well_name, "+".join(sorted(inside)) or NO_PWELL))
    return sorted(found)


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def rules(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise WellError(f"no well rules at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WellError(f"{path} does not parse: {error}") from None
    expected = {}
    for cell, pairs in table.items():
        if not isinstance(pairs, list) or not all(
                isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
                for pair in pairs):
            raise WellError(f"{path}: {cell} must be a list of [deep n-well net, p-well net] pairs")
        expected[cell] = sorted(tuple(pair) for pair in pairs)
    if not expected:
        raise WellError(f"{path} names no cell")
    return expected


def problems(found, expected):
    """What differs between the ties found and those expected, as sentences."""
    missing, extra = list(expected), []
    for pair in found:
        if pair in missing:
            missing.remove(pair)
        else:
            extra.append(pair)
    return ([f"deep n-well on {well} with its p-well on {pwell} is not drawn" for well, pwell in missing]
            + [f"deep n-well on {well} with its p-well on {pwell} is not in the rules" for well, pwell in extra])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lectern_flip.wells",
                                     description="Compare the well ties of built layouts with the project's rules.")
    parser.add_argument("--rules", default=RULES)
    parser.add_argument("--gds", default=ROOT / "build" / "gds", help="folder of CELL.gds files")
    arguments = parser.parse_args(argv)

    failed = 0
    try:
        expected = rules(arguments.rules)
        for cell, pairs in expected.items():
            found = ties(Path(arguments.gds) / f"{cell}.gds", cell)
            found_text = ", ".join(f"{well}/{pwell}" for well, pwell in found) or "none"
            if messages := problems(found, pairs):
                failed += 1
                print(f"wells: {cell} fails: {'; '.join(messages)}")
            else:
                print(f"wells: {cell} ties as drawn: {found_text}")
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    print(f"wells: {len(expected) - failed} of {len(expected)} cells tie their wells as the rules say")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
