"""The macro's other views carry the ports of its schematic, in the same order."""
import re

import pytest

from test_measure import ROOT

INPUTS = {"pd", "trim4", "trim3", "trim2", "trim1", "trim0", "tap_isnk0", "tap_isnk1", "tap_isnk2", "tap_isnk3",
          "tap_isrc0", "tap_isrc1"}
OUTPUTS = {"isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"}
INOUTS = {"vdd", "vss", "tap"}


def spice_ports(text):
    match = re.search(r"(?im)^\.subckt dorbias\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise ValueError("no .subckt dorbias")
    return match[1].replace("\n+", " ").split()


def verilog_ports(text):
    """(direction, name) of each port of module dorbias, in order."""
    match = re.search(r"module dorbias\s*\((.*?)\);", text, re.S)
    if not match:
        raise ValueError("no module dorbias")
    ports = []
    for item in match[1].split(","):
        fields = item.split()
        if len(fields) != 2 or fields[0] not in ("input", "output", "inout"):
            raise ValueError(f"port {item.strip()!r} is not 'direction name'")
        ports.append((fields[0], fields[1]))
    return ports


def model_ports(text):
    match = re.search(r"module dorbias\s*\((.*?)\);", text, re.S)
    if not match:
        raise ValueError("no module dorbias")
    return [name.strip() for name in match[1].split(",")]


def test_verilog_stub():
    schematic = spice_ports((ROOT / "cells" / "dorbias.spice").read_text())
    stub = verilog_ports((ROOT / "cells" / "dorbias.v").read_text())
    assert [name for _, name in stub] == schematic
    assert len(schematic) == 21
    for direction, name in stub:
        expected = "input" if name in INPUTS else "output" if name in OUTPUTS else "inout"
        assert name in INPUTS | OUTPUTS | INOUTS
        assert direction == expected, name


def test_verilog_a_model():
    schematic = spice_ports((ROOT / "cells" / "dorbias.spice").read_text())
    assert model_ports((ROOT / "model" / "dorbias.va").read_text()) == schematic


@pytest.mark.parametrize("text", [
    "module dorbias (\n    inout vdd,\n    vss\n);\nendmodule\n",
    "module dorbias (\n    in vdd\n);\nendmodule\n",
    "module dorbia (\n    inout vdd\n);\nendmodule\n",
])
def test_verilog_ports_garbled(text):
    with pytest.raises(ValueError):
        verilog_ports(text)


def test_verilog_ports_swapped():
    text = "module dorbias (\n    output pd,\n    input isnk0\n);\nendmodule\n"
    assert verilog_ports(text) == [("output", "pd"), ("input", "isnk0")]
