import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def model_ports():
    text = (ROOT / "model" / "peltick_analog.sv").read_text()
    header = re.search(r"module\s+peltick_analog\s*#\(.*?\)\s*\((.*?)\);", text, re.S)
    assert header, "no module header in the model"
    return re.findall(r"\b(?:input|output)\s+(?:real|logic)\s+(\w+)", header[1])


def subcircuit_ports():
    for line in (ROOT / "ip" / "peltick_analog.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "peltick_analog":
            return [word.lower() for word in words[2:]]
    raise AssertionError("no peltick_analog subcircuit")


def test_model_has_the_subcircuit_ports_in_order():
    assert model_ports() == subcircuit_ports() == ["vdd", "vss", "pwrup", "chop", "osc"]


def test_block_deck_wires_the_leaves_as_peltick_analog_does():
    import sys
    sys.path.insert(0, str(ROOT))
    from peltick_measure.blocks import CIRCUIT

    ports = {"VDD": "vdd", "VSS": "0", "PWRUP": "pwrup", "CHOP": "chop", "OSC": "osc"}
    wanted = []
    for line in (ROOT / "ip" / "peltick_analog.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            wanted.append([words[0].lower()] + [ports.get(word, word.lower()) for word in words[1:]])
    used = [[word.lower() for word in line.split()] for line in CIRCUIT if not line.lower().startswith("v")]
    probe = [line.split() for line in CIRCUIT if line.lower().startswith("v")]
    assert probe == [["viptat", "iptat", "iramp", "0"]]
    ramp = next(line for line in used if line[0] == "xramp")
    ramp[ramp.index("iramp")] = "iptat"
    assert used == wanted
