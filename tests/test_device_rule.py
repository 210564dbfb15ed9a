from pathlib import Path

import pytest

ANALOG = Path(__file__).resolve().parent.parent / "analog"
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
}


def statements(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def instance_model(tokens):
    """The subcircuit or device that an x line calls: its last word before the parameters."""
    names = [token for token in tokens if "=" not in token]
    if len(names) < 2:
        raise ValueError(f"instance without a model: {' '.join(tokens)!r}")
    return names[-1]


def foreign_devices(text, subcircuits):
    """Every element of a netlist that is neither one of the four kit devices nor a wire estimate."""
    found = []
    for statement in statements(text):
        tokens = statement.split()
        kind = tokens[0][0].lower()
        if kind == ".":
            if tokens[0].lower() not in (".subckt", ".ends"):
                found.append(statement)
        elif kind == "x":
            model = instance_model(tokens)
            if model.startswith("sky130_"):
                if model not in KIT_DEVICES:
                    found.append(statement)
            elif model not in subcircuits:
                found.append(statement)
        elif kind == "c" and tokens[0].lower().startswith("cw_"):
            continue
        else:
            found.append(statement)
    return found


def defined_subcircuits(texts):
    return {statement.split()[1] for text in texts for statement in statements(text)
            if statement.lower().startswith(".subckt")}


SOURCES = sorted(ANALOG.glob("*.spice"))
SUBCIRCUITS = defined_subcircuits(path.read_text() for path in SOURCES)


def test_every_block_is_read():
    assert len(SOURCES) >= 12
    assert {"chargepump", "ring", "pll_analog"} <= SUBCIRCUITS


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.stem)
def test_only_the_four_kit_devices(path):
    assert foreign_devices(path.read_text(), SUBCIRCUITS) == []


# RULE ON KNOWN NETLISTS
GOOD = """.subckt cell vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; reason
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
xr a y vss sky130_fd_pr__res_high_po w=0.35 l=5
cw_y y vss 1f ; wire estimate
.ends cell
"""


def test_kit_devices_and_wire_estimates_pass():
    assert foreign_devices(GOOD, {"cell"}) == []


@pytest.mark.parametrize("line", [
    "xl y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1",
    "xh y a vss vss sky130_fd_pr__nfet_01v8_hvt w=1 l=0.5",
    "xr a y vss sky130_fd_pr__res_xhigh_po w=0.35 l=5",
    "xc a vss sky130_fd_pr__cap_mim_m4_2 w=5 l=5",
    "xu a y other_cell",
    "m1 y a vss vss nmos w=1u l=1u",
    "r1 a y 10k",
    "c1 a vss 1p",
    "e1 y vss a vss 100",
    ".model nmos nmos level=1",
])
def test_other_devices_are_found(line):
    text = GOOD.replace(".ends cell", line + "\n.ends cell")
    assert foreign_devices(text, {"cell"}) == [line]


def test_device_on_a_continuation_line_is_found():
    text = GOOD.replace("sky130_fd_pr__nfet_01v8\n+", "\n+ sky130_fd_pr__nfet_01v8_lvt")
    assert len(foreign_devices(text, {"cell"})) == 1


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        foreign_devices("+ w=1\n", set())
    with pytest.raises(ValueError):
        foreign_devices("xbad w=1\n", set())
