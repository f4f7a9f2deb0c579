"""Finding a mismatch-sensitive device in a SPICE hierarchy, to show that a draw holds."""

import re
from pathlib import Path

from .errors import MeasureError

MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def read_subcircuits(paths):
    """{name: [(instance, model, {param: text})]} from the files and whatever they include."""
    found, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        current = None
        for line in _cards(path.read_text(errors="replace")):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                target = Path(words[1].strip("\"'"))
                target = target if target.is_absolute() else path.parent / target
                if target.is_file():
                    read(target)
            elif keyword == ".subckt" and len(words) > 1:
                # ngspice keeps the first definition of a name
                name = words[1].lower()
                current = [] if name in found else found.setdefault(name, [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if nodes:
                    current.append((keyword, nodes[-1].lower(), params))

    for path in paths:
        read(path)
    return found


def _cards(text):
    cards = []
    for raw in text.splitlines():
        line = re.sub(r"\s+", " ", raw.split(";")[0]).strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip("{}'\" ").lower())
    if not match:
        return None
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def _mosfets(subcircuits, name, path, within):
    """(instance path, subcircuits passed through, model, gate area) of every kit MOSFET below name."""
    for instance, model, params in subcircuits.get(name, []):
        if MOSFET.fullmatch(model):
            width, length = _number(params.get("w", "")), _number(params.get("l", ""))
            yield path + (instance,), within, model, (width or 0) * (length or 0)
        elif model in subcircuits:
            yield from _mosfets(subcircuits, model, path + (instance,), within + (model,))


def mismatch_probe(paths, top="peltick_analog", instance="xdut", block="peltick_bgr", parameter="delvto"):
    """An ngspice reference to a per-device parameter of the largest PMOS in block, else of any MOSFET under top."""
    subcircuits = read_subcircuits(paths)
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top} in {', '.join(map(str, paths))}")
    devices = list(_mosfets(subcircuits, top, (instance,), ()))
    if not devices:
        raise MeasureError(f"{top} holds no kit MOSFET")
    pmos = [device for device in devices if block in device[1] and MOSFET.fullmatch(device[2])[1].lower() == "p"]
    path, _, model, _ = max(pmos, key=lambda device: device[3]) if pmos else devices[0]
    return f"@m.{'.'.join(path)}.m{model}[{parameter}]"
