"""Equaliser peaking codes that the chip applies after reset, read from the register block's source."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
REGISTERS = ROOT / "rtl" / "slice_regs.sv"

PARAMETERS = {"long": "PEAK_LONG_RESET", "short": "PEAK_SHORT_RESET"}
CODES = range(4)

# value forms a 2-bit parameter is written in: 2, 2'd2, 2'b10
VALUE = r"(?:(?P<decimal>\d+)|2'd(?P<sized>\d+)|2'b(?P<binary>[01]{1,2}))"


def declaration(name):
    return re.compile(r"^\s*parameter\s+(?:int\s+|int\s+unsigned\s+|logic\s*\[1:0\]\s+)?" + name
                      + r"\s*=\s*" + VALUE + r"\s*,?\s*(?://.*)?$")


def reset_code(mode, path=None):
    """The reset value of the mode's peaking field ("long" or "short"), 0 to 3."""
    if mode not in PARAMETERS:
        raise ValueError(f"unknown mode {mode!r}, expected one of {sorted(PARAMETERS)}")
    name = PARAMETERS[mode]
    path = pathlib.Path(path) if path is not None else REGISTERS
    text = path.read_text()

    # every declaration of the name counts, so a second one or a localparam is caught
    declared = [line for line in text.splitlines()
                if re.search(r"\b(?:localparam|parameter)\b", line) and re.search(r"\b" + name + r"\b", line)]
    if not declared:
        raise ValueError(f"{path} declares no parameter {name}")
    if len(declared) > 1:
        raise ValueError(f"{path} declares {name} {len(declared)} times")

    match = declaration(name).match(declared[0])
    if match is None:
        raise ValueError(f"{path}: cannot read {name} from '{declared[0].strip()}'")
    if match["binary"] is not None:
        code = int(match["binary"], 2)
    else:
        code = int(match["decimal"] if match["decimal"] is not None else match["sized"])
    if code not in CODES:
        raise ValueError(f"{path}: {name} = {code} is outside 0 to 3")
    return code
