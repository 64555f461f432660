# ============================================================================
# regmap.py  register map read from the bring-up header
# ============================================================================
import pathlib
import re

HEADER = pathlib.Path(__file__).resolve().parent.parent.parent / "c" / "bringup.h"


def header_values(path=HEADER):
    """MV_ enumerators and #defines of the header, by name without the prefix."""
    text = pathlib.Path(path).read_text()
    out = {}
    for name, value in re.findall(r"^\s+MV_(\w+)\s*=\s*(\d+)", text, re.M):
        out[name] = int(value)
    for name, expr in re.findall(r"^#define\s+MV_(\w+)\s+(.+)$", text, re.M):
        expr = re.sub(r"\b(0x[0-9A-Fa-f]+|\d+)u\b", r"\1", expr.split("/*")[0])
        expr = re.sub(r"\bMV_(\w+)", lambda m: str(out[m.group(1)]), expr)
        if re.fullmatch(r"[\s0-9a-fA-Fx()<>|~&+-]+", expr):
            out[name] = eval(expr)
    if "ID" not in out or "REG_STATUS" not in out:
        raise ValueError(f"{path}: no register map")
    return out
