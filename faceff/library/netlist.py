# =============================================================================
# faceff/library/netlist.py  kit netlists as ngspice subcircuits
# =============================================================================
import re
from dataclasses import dataclass
from pathlib import Path

from faceff.library import kits
from faceff.errors import KitError
from faceff.files import replace_text

MODEL_PREFIX = "sky130_fd_pr__"
CDL_ONLY = ("topography", "area", "perim")

_MODEL = re.compile(r"^[np]fet_\w+$")
_PARAMETER = re.compile(r"^[A-Za-z_]\w*=\S+$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                     re.I)


# -----------------------------------------------------------------------------
# Subcircuit blocks
# -----------------------------------------------------------------------------

def _block(text, name, path, cell):
    start = re.search(rf"^\.subckt\s+{re.escape(name)}(?=\s|$)", text, re.M | re.I)
    if not start:
        raise KitError(f"cell {cell} ({name}) has no .subckt in {path}")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, start.end())
    if not end:
        raise KitError(f"{path}: .subckt {name} has no .ends")
    return text[start.start(): end.end()] + "\n"


def _kit_block(library, cell, path):
    source = kits.kit(library)
    path = source.require(path)
    return _block(kits.read_text(path), source.full_name(cell), path, cell)


def convert_cdl(block):
    lines = []
    for raw in block.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    converted = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            converted.append(" ".join([".subckt"] + words[1:]))
        elif keyword == ".ends":
            converted.append(".ends")
        elif keyword.startswith("m"):
            converted.append(_convert_device(line, words))
        else:
            raise KitError(f"cannot convert CDL line {line!r}")
    if not converted or not converted[0].startswith(".subckt") or converted[-1] != ".ends":
        raise KitError("CDL block does not run from .SUBCKT to .ENDS")
    return "\n".join(converted) + "\n"


def _convert_device(line, words):
    if len(words) < 6:
        raise KitError(f"cannot convert CDL device line {line!r}: too few fields")
    name, nodes, model, parameters = words[0], words[1:5], words[5], words[6:]
    if model.startswith(MODEL_PREFIX):
        model = model[len(MODEL_PREFIX):]
    if not _MODEL.match(model):
        raise KitError(f"cannot convert CDL device line {line!r}: model {model} is no "
                       f"sky130 FET")
    kept = []
    for parameter in parameters:
        if not _PARAMETER.match(parameter):
            raise KitError(f"cannot convert CDL device line {line!r}: "
                           f"parameter {parameter!r}")
        if parameter.split("=", 1)[0].lower() not in CDL_ONLY:
            kept.append(parameter)
    return " ".join(["X" + name] + nodes + [MODEL_PREFIX + model] + kept)


def subckt_text(library, cell):
    """The cell's kit CDL block converted to an ngspice subcircuit."""
    return convert_cdl(_kit_block(library, cell, kits.kit(library).netlist))


def spice_form_text(library, cell):
    """The cell's block of the kit SPICE form, as shipped."""
    source = kits.kit(library)
    if source.spice is None:
        raise KitError(f"{library} ships no SPICE form of its cells")
    return _kit_block(library, cell, source.spice)


def ports(library, cell):
    header = subckt_text(library, cell).splitlines()[0].split()
    return [word for word in header[2:] if "=" not in word]


def write_subckt(library, cell, folder, source="cdl"):
    if source == "cdl":
        text = subckt_text(library, cell)
    elif source == "spice":
        text = spice_form_text(library, cell)
    else:
        raise KitError(f"unknown netlist source {source!r} (cdl or spice)")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kits.kit(library).full_name(cell)}.spice"
    return replace_text(path, text)


# -----------------------------------------------------------------------------
# Device listing
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def devices(text):
    """X instances of a subcircuit with their nodes, model and parameters."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        fields = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found.append(Device(name=words[0], nodes=tuple(fields[:-1]), model=fields[-1],
                            parameters=parameters))
    return found
