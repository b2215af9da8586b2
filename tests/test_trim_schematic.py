# =============================================================================
# test_trim_schematic.py   The trim schematic against its script
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "cicro_trim.py"
SCHEMATIC = ROOT / "xschem" / "cicro_trim.sch"


def typed_out():
    return subprocess.run([sys.executable, str(SCRIPT)], check=True,
                          capture_output=True, text=True).stdout


def test_committed_schematic_is_the_scripts_output():
    assert SCHEMATIC.read_text() == typed_out()


def test_ladder_has_two_units_a_leg_and_one_a_rung():
    text = typed_out()
    legs = re.findall(r"name=RL(\w)([AB])", text)
    rungs = re.findall(r"name=RR(\d)", text)
    assert sorted({bit for bit, _ in legs}) == ["0", "1", "2", "3", "4", "5", "6", "T"]
    assert len(legs) == 16
    assert rungs == ["1", "2", "3", "4", "5", "6"]


def gate_nets(text):
    devices = re.findall(r"_01v8\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)", text)
    labels = {(int(x), int(y)): net
              for x, y, net in re.findall(r"lab_pin\.sym\} (-?\d+) (-?\d+) 0 \d \{name=l\d+ lab=(\w+)\}", text)}
    return {name: labels[(int(x) - 20, int(y))] for x, y, name in devices}


def test_each_leg_is_switched_by_its_own_bit():
    gates = gate_nets(typed_out())
    expected = {str(bit): f"TRIM{bit}" for bit in range(6)}
    expected.update({"6": "SIGN", "T": "VSS"})
    for leg, net in expected.items():
        assert gates[f"MP{leg}"] == net
        assert gates[f"MN{leg}"] == net
    assert gates["MI1"] == gates["MI2"] == "TRIM6"


def test_crossed_bits_are_seen():
    text = typed_out().replace("lab=TRIM4}", "lab=TRIMX}").replace("lab=TRIM5}", "lab=TRIM4}")
    gates = gate_nets(text.replace("lab=TRIMX}", "lab=TRIM5}"))
    assert gates["MP4"] == "TRIM5"
