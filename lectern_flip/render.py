# ---------------------------------------------------------------------------
# render.py  Parameter files and sized netlists from the sizes
# ---------------------------------------------------------------------------

import io
import math
import re
from pathlib import Path

import jinja2
from spicelib import SpiceEditor

from lectern_flip import kit

ROOT      = kit.ROOT
TEMPLATES = Path(__file__).resolve().parent / "templates"
PARAMS    = ROOT / "design" / "biasflip" / "params.tcl"
BENCH     = ROOT / "design" / "biasflip" / "benches" / "sizes.spice"

# subcircuit, its instances and their size variables (W, L, nf)
SIZED = {
    "flip_switch": (("XMA", "XMB"), ("switch_w", "switch_l", "switch_fingers")),
    "body_select": (("XMA", "XMB"), ("select_w", "select_l", "select_fingers")),
}

ASSIGNMENT = re.compile(r"^set\s+([A-Za-z_]\w*)\s+(\S+)$")


class RenderError(kit.KitError):
    pass


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------

def _render(name, sizes):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    values = sizes.variables()

    def area(prefix):
        return _number(values[f"{prefix}_w"] * values[f"{prefix}_l"])

    return environment.get_template(name).render(
        values={key: _number(value) for key, value in values.items()},
        area=area,
        template=f"lectern_flip/templates/{name}",
    )


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_params(sizes, path=PARAMS):
    return _write(path, _render("params.tcl.j2", sizes))


def write_bench_sizes(sizes, path=BENCH):
    return _write(path, _render("sizes.spice.j2", sizes))


def read_params(path=PARAMS):
    """The variables that params.tcl sets, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise RenderError(f"no parameter file at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise RenderError(f"{path}:{number} is not a 'set NAME VALUE' line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RenderError(f"{path}:{number} sets {name} to {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise RenderError(f"{path}:{number} sets {name} to {text!r}, which is not finite")
        if name in values:
            raise RenderError(f"{path}:{number} sets {name} a second time")
        values[name] = int(value) if value.is_integer() else value
    if not values:
        raise RenderError(f"{path} sets no variable")
    return values


# ---------------------------------------------------------------------------
# Sized netlist
# ---------------------------------------------------------------------------

def _block(text, name):
    return re.compile(rf"(?ims)^\.subckt[ \t]+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?").search(text)


def size_netlist(netlist, sizes, out):
    """Write netlist to out with W, L and nf of the switch and selector set to the sizes."""
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise RenderError(f"no netlist at {netlist}")
    try:
        editor = SpiceEditor(netlist, encoding="utf-8", include_file=True)
    except (SyntaxError, ValueError, NotImplementedError, UnicodeDecodeError) as error:
        raise RenderError(f"spicelib cannot read {netlist}: {error}") from None

    values = sizes.variables()
    text = netlist.read_text()
    found = [name for name in SIZED if name in editor.get_subcircuit_names()]
    if not found:
        raise RenderError(f"{netlist} holds neither subcircuit {' nor '.join(SIZED)}")

    for name in found:
        circuit = editor.get_subcircuit_named(name)
        instances, (width, length, fingers) = SIZED[name]
        present = [reference.upper() for reference in circuit.get_components()]
        for instance in instances:
            if instance not in present:
                raise RenderError(f"subcircuit {name} of {netlist} has no instance {instance}")
            circuit.set_component_parameters(instance, W=_number(values[width]), L=_number(values[length]),
                                             nf=_number(values[fingers]))

        # spicelib refuses to write a netlist that holds xschem's lowercase
        # instance names (xswitch), so it writes the edited subcircuit alone
        # and that replaces the original .subckt block.
        edited = io.StringIO()
        circuit.write_lines(edited)
        block = _block(text, name)
        if block is None:
            raise RenderError(f"the .subckt block of {name} in {netlist} does not end with .ends")
        text = text[:block.start()] + edited.getvalue() + text[block.end():]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
