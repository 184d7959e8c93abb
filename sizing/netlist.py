"""Sizing tags in cell netlists and the widths they ask for."""

import re
from dataclasses import dataclass

UNIT = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
DIFFUSION_UM = 0.34

TAG = re.compile(r"gm/ID\s+(?P<gm_id>\S+)\s+at\s+(?P<current>\S+?)\s*,\s*L\s+(?P<length>\S+?)\s*:")
TAG_START = re.compile(r"gm/ID")
CURRENT = re.compile(r"^(?P<value>\d+(?:\.\d+)?)(?P<unit>[munp]?)A$")
LENGTH = re.compile(r"^(?P<value>\d+(?:\.\d+)?)u$")
DEVICE = re.compile(r"^\s*x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(?P<model>sg13_lv_[np]mos)\b(?P<params>[^$;]*)",
                    re.IGNORECASE)


class TagError(ValueError):
    pass


@dataclass
class Tag:
    line_number: int
    model: str
    gm_id: float
    current: float
    length_um: float
    fingers: int


def parse_tag(line, line_number=0):
    """Return the Tag on a device line, None for a line without one."""
    comment_at = min([i for i in (line.find("$"), line.find(";")) if i >= 0], default=-1)
    if comment_at < 0:
        return None
    comment = line[comment_at + 1:]
    if not TAG_START.search(comment):
        return None
    match = TAG.search(comment)
    if not match:
        raise TagError(f"line {line_number}: garbled sizing tag: {comment.strip()}")
    device = DEVICE.match(line[:comment_at])
    if not device:
        raise TagError(f"line {line_number}: sizing tag on a line that is no sg13_lv MOS")
    try:
        gm_id = float(match["gm_id"])
    except ValueError as error:
        raise TagError(f"line {line_number}: gm/ID '{match['gm_id']}' is no number") from error
    current = CURRENT.match(match["current"])
    if not current:
        raise TagError(f"line {line_number}: current '{match['current']}' is not like 1.9uA")
    length = LENGTH.match(match["length"])
    if not length:
        raise TagError(f"line {line_number}: length '{match['length']}' is not like 1u")
    params = device["params"]
    fingers = re.search(r"\bng=(\d+)", params)
    given_length = re.search(r"\bl=(\d+(?:\.\d+)?)u", params)
    if not given_length or abs(float(given_length.group(1)) - float(length["value"])) > 1e-9:
        raise TagError(f"line {line_number}: the tag's L differs from the device's l")
    if gm_id <= 0:
        raise TagError(f"line {line_number}: gm/ID must be positive")
    return Tag(line_number, device["model"].lower(), gm_id,
               float(current["value"]) * UNIT[current["unit"]],
               float(length["value"]), int(fingers.group(1)) if fingers else 1)


def geometry(width_um, fingers):
    """w, as, ad, ps, pd strings for a device of total width and finger count."""
    finger = width_um / fingers
    strips = fingers + 1
    area = strips / 2 * finger * DIFFUSION_UM
    perimeter = strips * (finger + DIFFUSION_UM)
    if fingers == 1:
        area = width_um * DIFFUSION_UM
        perimeter = 2 * (width_um + DIFFUSION_UM)
    return {
        "w": f"{width_um:.2f}u",
        "as": f"{area:.4f}p",
        "ad": f"{area:.4f}p",
        "ps": f"{perimeter:.3f}u",
        "pd": f"{perimeter:.3f}u",
    }


def rewrite_line(line, values):
    comment_at = min([i for i in (line.find("$"), line.find(";")) if i >= 0])
    body, comment = line[:comment_at], line[comment_at:]
    for key, value in values.items():
        pattern = re.compile(rf"(\s){key}=\S+")
        if pattern.search(body):
            body = pattern.sub(lambda m: f"{m.group(1)}{key}={value}", body, count=1)
        else:
            body = body.rstrip() + f" {key}={value} "
    if not body.endswith(" "):
        body += " "
    return body + comment


def round_width(width_um, fingers):
    """Round to 0.01 um per finger and keep the kit's least finger width."""
    finger = max(round(width_um / fingers, 2), 0.15)
    return round(finger * fingers, 2)
