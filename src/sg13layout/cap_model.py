# Capacitance coefficients of the kit's cap_cmim

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import statements as spice_statements
from .spice import value as spice_value

KIT = "ihp-sg13g2"
CORNER_FILE = "cornerCAP.lib"
CORNERS = ("typ", "bcs", "wcs")
DEVICE = "cap_cmim"
CORE_MODEL = "cmim_core"

# Model-card parameters, by what the reader does with them
GEOMETRY_PARAMETERS = {"cj", "cjsw"}
TEMPERATURE_PARAMETERS = {"tc1", "tc2", "tnom"}
INSTANCE_PARAMETERS = {"l", "w", "scale", "ic"}

PARAM = re.compile(r"\.param\s+([A-Za-z_]\w*)\s*=\s*(\S.*)", re.IGNORECASE)
MODEL = re.compile(r"\.model\s+(\S+)\s+([A-Za-z]+)\s*(?:\((.*)\)|(.*))", re.IGNORECASE)
SETTING = re.compile(r"([A-Za-z_]\w*)=(\S+)")
NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass(frozen=True)
class Coefficients:
    """cap_cmim at one corner: F per um2 of plate, F per um of plate edge, and the series resistance in ohm."""

    corner: str
    area: float
    perimeter: float
    series_ohm: float


def models_folder():
    """The kit's ngspice model folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's capacitor models cannot be found")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def statements(path):
    """The statements of a model file; a missing or unreadable file is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no model file {path}")
    try:
        found = list(spice_statements(path))
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable model file: {error}") from None
    if not found:
        raise ValueError(f"{path}: model file holds no statement")
    return found


def evaluate(text, names, where):
    """A product or quotient of SPICE numbers and known parameters, as the kit writes its corner scaling."""
    text = text.strip()
    if len(text) > 1 and text[0] + text[-1] in ("{}", "''"):
        text = text[1:-1].strip()
    parts = re.split(r"([*/])", text)

    # Fold the factors left to right
    result = None
    for index in range(0, len(parts), 2):
        operand = parts[index].strip()
        if NAME.fullmatch(operand):
            if operand.lower() not in names:
                raise ValueError(f"{where}: '{text}' uses {operand}, which is not defined there")
            factor = names[operand.lower()]
        else:
            try:
                factor = spice_value(operand)
            except ValueError:
                raise ValueError(f"{where}: '{text}' is no expression this reader takes") from None
        if result is None:
            result = factor
        elif parts[index - 1] == "*":
            result *= factor
        elif factor == 0:
            raise ValueError(f"{where}: '{text}' divides by zero")
        else:
            result /= factor
    if result is None or not math.isfinite(result):
        raise ValueError(f"{where}: '{text}' is not finite")
    return result


def parameter(text, names, where):
    match = PARAM.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: garbled .param line: {text}")
    name, expression = match.groups()
    names[name.lower()] = evaluate(expression, names, where)


def corner_section(models, corner):
    """The parameters and included files of one corner section of cornerCAP.lib."""
    if corner not in CORNERS:
        raise ValueError(f"unknown capacitor corner {corner!r}: use {', '.join(CORNERS)}")
    path = Path(models) / CORNER_FILE
    section = f"cap_{corner}"
    names, includes, inside, closed = {}, [], False, False
    for number, text in statements(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            if inside or closed:
                raise ValueError(f"{where}: section {section} opened twice")
            inside = True
        elif not inside:
            continue
        elif keyword == ".endl":
            inside, closed = False, True
        elif keyword == ".param":
            parameter(text, names, where)
        elif keyword == ".include" and len(words) == 2:
            includes.append(words[1].strip("'\""))
        else:
            raise ValueError(f"{where}: unexpected line in section {section}: {text}")
    if inside:
        raise ValueError(f"{path}: section {section} has no .ENDL")
    if not closed:
        raise ValueError(f"{path}: no section {section}")
    if not includes:
        raise ValueError(f"{path}: section {section} includes no model file")
    return names, includes


def model_card(path, names):
    """The cmim_core card of one model file, its values resolved with the corner's parameters, or None."""
    found = None
    for number, text in statements(path):
        if text.split()[0].lower() != ".model":
            continue
        where = f"{path}:{number}"
        match = MODEL.fullmatch(text)
        if not match:
            raise ValueError(f"{where}: garbled .model line: {text}")
        name, kind, inside, outside = match.groups()
        if name.lower() != CORE_MODEL:
            continue
        if found is not None:
            raise ValueError(f"{where}: a second {CORE_MODEL} card")
        if kind.upper() != "C":
            raise ValueError(f"{where}: {CORE_MODEL} is a {kind} model, not a C model")

        # Read every setting of the card
        body = re.sub(r"\s*=\s*", "=", inside if inside is not None else outside).strip()
        card = {}
        for word in body.split():
            setting = SETTING.fullmatch(word)
            if not setting:
                raise ValueError(f"{where}: garbled setting '{word}' in {CORE_MODEL}")
            key = setting.group(1).lower()
            if key not in GEOMETRY_PARAMETERS | TEMPERATURE_PARAMETERS:
                raise ValueError(f"{where}: {CORE_MODEL} sets {setting.group(1)}, which this reader does not model")
            if key in card:
                raise ValueError(f"{where}: {CORE_MODEL} sets {setting.group(1)} twice")
            card[key] = evaluate(setting.group(2), names, where)
        missing = sorted(GEOMETRY_PARAMETERS - set(card))
        if missing:
            raise ValueError(f"{where}: {CORE_MODEL} has no {' and no '.join(key.upper() for key in missing)}")
        found = card
    return found


def device_subcircuit(path, names):
    """The scale factor, series resistance and core scaling of the cap_cmim subcircuit in one model file."""
    local, resistors, scales, start = dict(names), [], [], None
    for number, text in statements(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == DEVICE:
                if [word.upper() for word in words[2:]] != ["PLUS", "MINUS"]:
                    raise ValueError(f"{where}: {DEVICE} has the pins {' '.join(words[2:])}, not PLUS MINUS")
                start = number
            continue
        if keyword == ".ends":
            break
        if keyword == ".param":
            parameter(text, local, where)
        elif keyword in (".if", ".else", ".elseif", ".endif"):
            continue
        elif keyword.startswith("r"):
            resistors.append((words, where))
        elif keyword.startswith("c"):
            scales.append(core_scale(words, local, where))
        else:
            raise ValueError(f"{where}: {DEVICE} holds '{text}', which this reader does not model")
    else:
        if start is None:
            raise ValueError(f"{path}: no .subckt {DEVICE}")
        raise ValueError(f"{path}:{start}: .subckt {DEVICE} has no .ends")

    if "sf" not in local:
        raise ValueError(f"{path}:{start}: {DEVICE} defines no sf")
    if not scales or len(set(scales)) != 1:
        raise ValueError(f"{path}:{start}: {DEVICE} has no single {CORE_MODEL} capacitor")
    series = [words for words, _ in resistors if "PLUS" in (word.upper() for word in words[1:3])]
    if len(resistors) != 1 or len(series) != 1:
        raise ValueError(f"{path}:{start}: {DEVICE} has no single series resistor from PLUS")
    words, where = resistors[0]
    if len(words) != 4:
        raise ValueError(f"{where}: garbled series resistor: {' '.join(words)}")
    value = words[3][2:] if words[3].lower().startswith("r=") else words[3]
    return local["sf"], evaluate(value, local, where), scales[0]


def core_scale(words, names, where):
    """The scale of one cmim_core instance, which must take its size as l/sf and w/sf."""
    text = " ".join(words)
    if len(words) < 4 or words[3].lower() != CORE_MODEL:
        raise ValueError(f"{where}: {DEVICE} holds '{text}', which is no {CORE_MODEL} capacitor")
    settings = {}
    for word in words[4:]:
        setting = SETTING.fullmatch(word)
        if not setting or setting.group(1).lower() not in INSTANCE_PARAMETERS:
            raise ValueError(f"{where}: {CORE_MODEL} instance has '{word}', which this reader does not model")
        settings[setting.group(1).lower()] = setting.group(2)
    if settings.get("l", "").lower() != "l/sf" or settings.get("w", "").lower() != "w/sf":
        raise ValueError(f"{where}: {CORE_MODEL} instance is not sized l=l/sf w=w/sf: {text}")
    return evaluate(settings.get("scale", "1"), names, where)


def coefficients(corner="typ", models=None):
    """The area and perimeter coefficients of cap_cmim at a corner, read from the kit's model files."""
    models = Path(models) if models is not None else models_folder()
    names, includes = corner_section(models, corner)

    # Find the one included file with the core card
    cards = []
    for include in includes:
        path = models / include
        card = model_card(path, names)
        if card is not None:
            cards.append((path, card))
    if len(cards) != 1:
        raise ValueError(f"{models / CORNER_FILE}: section cap_{corner} includes {len(cards)} {CORE_MODEL} cards, not one")
    path, card = cards[0]
    sf, series_ohm, scale = device_subcircuit(path, names)

    # Convert the card's units of sf metres to um
    per_um = 1e-6 / sf
    area = card["cj"] * scale * per_um**2
    perimeter = card["cjsw"] * scale * per_um
    if area <= 0 or perimeter < 0 or series_ohm < 0:
        raise ValueError(f"{path}: {CORE_MODEL} gives area {area:g} F/um2 and perimeter {perimeter:g} F/um at {corner}")
    return Coefficients(corner, area, perimeter, series_ohm)
