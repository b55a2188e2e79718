import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "wake_seq_netlist.py"
RUN_DIR = ROOT / "build" / "wake_seq"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def kit_pins():
    pins = {}
    for line in CELL_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def instances(text):
    lines = [line.split() for line in text.splitlines()]
    return [(words[-1], words[1:-1]) for words in lines if words and words[0].upper().startswith("X")]


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def synthesised():
    result = subprocess.run(["make", "-s", "seq"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    design = json.loads((RUN_DIR / "wake_seq.json").read_text())
    return design["modules"]["wake_seq"], (RUN_DIR / "wake_seq.sp").read_text()


# SYNTHESISED NETLIST
def test_header_and_ports(synthesised):
    _, text = synthesised
    lines = text.splitlines()
    assert lines[0].startswith("*") and "generated" in lines[0].lower()
    assert "scripts/wake_seq_netlist.py" in lines[0]
    assert lines[1].split() == [".subckt", "wake_seq", "clk", "pd", "comp", "hit", "rst", "pre", "vddd", "vss"]
    assert lines[-1].split()[0] == ".ends"
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_pin_order_matches_kit(synthesised):
    module, text = synthesised
    pins = kit_pins()
    placed = instances(text)
    cells = list(module["cells"].values())
    assert len(placed) >= len(cells)

    # Every pin must land on the node of its own net, so one bit maps to
    # one node and back. A swapped pin breaks this.
    node_of_bit, bit_of_node = {}, {}
    for cell, (cell_type, nodes) in zip(cells, placed):
        assert cell_type == cell["type"]
        order = pins[cell_type]
        assert len(nodes) == len(order), cell_type
        for pin, node in zip(order, nodes):
            if pin in SUPPLIES:
                assert node == SUPPLIES[pin]
                continue
            bit = cell["connections"][pin][0]
            bit = f"const{bit}" if isinstance(bit, str) else bit
            assert node_of_bit.setdefault(bit, node) == node, (cell_type, pin)
            assert bit_of_node.setdefault(node, bit) == bit, (cell_type, pin)

    for port, info in module["ports"].items():
        assert node_of_bit.get(info["bits"][0]) == port

    for cell_type, nodes in placed[len(cells):]:
        assert cell_type in ("sg13g2_tiehi", "sg13g2_tielo")


def test_cells_and_supplies(synthesised):
    _, text = synthesised
    pins = kit_pins()
    for cell_type, nodes in instances(text):
        assert cell_type in pins
        assert not cell_type.startswith(("sg13g2_sdf", "sg13g2_dl", "sg13g2_slgcp"))
        for pin, node in zip(pins[cell_type], nodes):
            # Constants come from tie cells, never from a rail
            assert (pin in SUPPLIES) == (node in SUPPLIES.values()), (cell_type, pin)


def test_every_clk_flop_behind_a_gate(synthesised):
    _, text = synthesised
    pins = kit_pins()
    placed = [(cell_type, dict(zip(pins[cell_type], nodes))) for cell_type, nodes in instances(text)]
    gates = [nodes for cell_type, nodes in placed if cell_type == "sg13g2_lgcp_1"]
    assert len(gates) == 2
    assert all(nodes["CLK"] == "clk" for nodes in gates)

    # Only the capture flop runs on comp; every other flop sits behind a gate.
    gated = {nodes["GCLK"] for nodes in gates}
    clocks = [nodes["CLK"] for cell_type, nodes in placed if cell_type.startswith("sg13g2_dfrbp")]
    assert clocks.count("comp") == 1
    assert all(clock in gated for clock in clocks if clock != "comp")
    assert len(clocks) == 18


# HAND-WRITTEN CASES
def test_pin_trap_case(tmp_path):
    output = tmp_path / "pin_trap.sp"
    result = run_script("--top", "pin_trap", CASES / "wake_seq_pin_trap.json", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "wake_seq_pin_trap.sp").read_text()

    # The JSON lists the flop's pins as CLK D Q RESET_B, the kit as Q CLK D RESET_B
    flop = instances(output.read_text())[0]
    assert flop == ("sg13g2_dfrbpq_1", ["q", "clk", "feedback", "set_n", "vddd", "vss"])


def failing_run(tmp_path, *args):
    output = tmp_path / "out.sp"
    result = run_script(*args, output)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not output.exists()
    return result.stderr


def test_missing_input_fails(tmp_path):
    failing_run(tmp_path, tmp_path / "absent.json")


def test_garbled_input_fails(tmp_path):
    assert "not valid JSON" in failing_run(tmp_path, CASES / "wake_seq_garbled.json")


def test_missing_cell_netlist_fails(tmp_path):
    cells = PDK_ROOT / "nokit" / "sg13g2_stdcell.spice"
    failing_run(tmp_path, "--top", "pin_trap", "--cells", cells, CASES / "wake_seq_pin_trap.json")


def edited_case(tmp_path, edit):
    design = json.loads((CASES / "wake_seq_pin_trap.json").read_text())
    edit(design["modules"]["pin_trap"]["cells"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(design))
    return path


def test_unknown_cell_fails(tmp_path):
    def edit(cells):
        cells["flop"]["type"] = "sg13g2_dfxbp_9"
    stderr = failing_run(tmp_path, "--top", "pin_trap", edited_case(tmp_path, edit))
    assert "sg13g2_dfxbp_9" in stderr


def test_missing_pin_fails(tmp_path):
    def edit(cells):
        del cells["flop"]["connections"]["RESET_B"]
    stderr = failing_run(tmp_path, "--top", "pin_trap", edited_case(tmp_path, edit))
    assert "RESET_B" in stderr


def test_foreign_pin_fails(tmp_path):
    def edit(cells):
        cells["gate"]["connections"]["rst_n"] = [3]
    failing_run(tmp_path, "--top", "pin_trap", edited_case(tmp_path, edit))


def test_missing_top_fails(tmp_path):
    failing_run(tmp_path, "--top", "absent", CASES / "wake_seq_pin_trap.json")
