import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from test_wake_seq_netlist import kit_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "wake_seq_netlist.py"
RUN_DIR = ROOT / "build" / "wake_seq"
SPLIT = CASES / "wake_seq_mixed_split.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELL_VERILOG = KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


# pytest.approx has an absolute floor of 1e-12, which would pass any farad or second here
def within(value, share=0.01):
    return pytest.approx(value, rel=share, abs=0)


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# READING THE TWO VIEWS
def transistor_cells(text):
    """X lines by number, each as its cell type and nodes."""
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            cells[int(words[0][1:])] = (words[-1], words[1:-1])
    return cells


def event_cells(text):
    """Verilog instances by number, each as its cell type and pin connections."""
    cells = {}
    for cell_type, number, connections in re.findall(r"^\s*(\w+) cell(\d+) \((.*)\);$", text, re.M):
        cells[int(number)] = (cell_type, dict(re.findall(r"\.(\w+)\((\w+)\)", connections)))
    return cells


def verilog_ports(text):
    ports = re.search(r"^module \w+ \((.*)\);$", text, re.M)[1]
    pairs = [port.split() for port in ports.split(", ")]
    return ([name for direction, name in pairs if direction == "input"],
            [name for direction, name in pairs if direction == "output"])


def vector(text, instance):
    match = re.search(rf"^{instance} \[([^]]*)\] \[([^]]*)\]", text, re.M)
    assert match, instance
    return match[1].split(), match[2].split()


def pin_capacitors(text):
    return {node: float(value) for node, value in re.findall(r"^c(\w+)_pins \1 vss (\S+)$", text, re.M)}


def dac_edges(text, node):
    model = re.search(rf"^\.model out_{node} dac_bridge .*t_rise=(\S+) t_fall=(\S+)$", text, re.M)
    return float(model[1]), float(model[2])


def mixed_run(tmp_path, case, *args, top="split"):
    paths = tmp_path / "out.sp", tmp_path / "mixed.sp", tmp_path / "events.v"
    result = run_script("--top", top, case, paths[0], "--mixed", paths[1], "--events", paths[2], *args)
    assert result.returncode == 0, result.stderr
    return paths[1].read_text(), paths[2].read_text()


def edited_split(tmp_path, edit):
    design = json.loads(SPLIT.read_text())
    edit(design["modules"]["split"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(design))
    return path


# HAND-WRITTEN SPLIT
def test_split_cells(tmp_path):
    mixed, events = mixed_run(tmp_path, SPLIT, "--analog-nets", "y,pd")

    # The tie feeds only the kept nand3, so it stays a transistor too
    assert transistor_cells(mixed) == {
        1: ("sg13g2_inv_1", ["pd_n", "pd", "vddd", "vss"]),
        4: ("sg13g2_nand3_1", ["y", "y_n", "a", "tie_hi", "vddd", "vss"]),
        5: ("sg13g2_tiehi", ["tie_hi", "vddd", "vss"]),
    }
    assert event_cells(events) == {
        2: ("sg13g2_dfrbpq_1", {"Q": "q", "CLK": "clk", "D": "a", "RESET_B": "pd_n"}),
        3: ("sg13g2_nand2_1", {"Y": "y_n", "A": "q", "B": "a"}),
    }
    assert "module split_events (" in events
    assert ".subckt split_mixed clk pd a y q vddd vss" in mixed


def test_split_bridges(tmp_path):
    mixed, events = mixed_run(tmp_path, SPLIT, "--analog-nets", "y,pd")

    analog, digital = vector(mixed, "ainto")
    assert analog == ["clk", "a", "pd_n"]
    assert digital == [f"{node}_event" for node in analog]
    assert re.findall(r"^aout_(\w+) \[\1_event\] \[\1\] out_\1$", mixed, re.M) == ["q", "y_n"]
    assert "aprobe" not in mixed

    # d_cosim maps its ports by position onto the module's inputs, then outputs
    inputs, outputs = vector(mixed, "aevents")
    assert (inputs, outputs) == (digital, ["q_event", "y_n_event"])
    assert verilog_ports(events) == (["clk", "a", "pd_n"], ["q", "y_n"])
    assert f'sim_args=["{tmp_path / "events.vvp"}"]' in mixed


def test_split_pin_capacitances(tmp_path):
    mixed, _ = mixed_run(tmp_path, SPLIT, "--analog-nets", "y,pd")

    # Typical Liberty, pF: dfrbpq_1 CLK 0.00276976, D 0.00141954, RESET_B 0.00508684,
    # nand2_1 B 0.00297812. The B pin of the kept nand3 on a is left out.
    capacitors = pin_capacitors(mixed)
    assert capacitors.keys() == {"clk", "a", "pd_n"}
    assert capacitors["clk"] == within(2.76976e-15)
    assert capacitors["a"] == within(1.41954e-15 + 2.97812e-15)
    assert capacitors["pd_n"] == within(5.08684e-15)


def test_dac_edges_from_liberty(tmp_path):
    mixed, _ = mixed_run(tmp_path, SPLIT, "--analog-nets", "y,pd")

    # nand2_1 Y, arc from A, first row (input at 0.0186 ns), loads 0.001 and 0.0234 pF:
    # rise_transition 0.0143488 and 0.102952 ns, fall_transition 0.0190132 and 0.139827 ns.
    # The load is nand3_1 A, 0.00287977 pF, a share of 0.083918 of the step, which gives
    # 0.021784 and 0.029152 ns between 20 and 80 %, or 36.31 and 48.59 ps full swing.
    assert dac_edges(mixed, "y_n") == (within(36.307e-12), within(48.586e-12))

    # q reaches no transistor pin, so dfrbpq_1 Q (arc from CLK) is held at 0.001 pF:
    # rise 0.0171605 ns and fall 0.0145535 ns, so 28.60 and 24.26 ps full swing.
    assert dac_edges(mixed, "q") == (within(28.601e-12), within(24.256e-12))


def test_analog_cell_with_event_pins_stays_transistor(tmp_path):
    # A nor2 on pd whose other input and whose load are both on the event side
    def edit(module):
        module["cells"]["watch"] = {"hide_name": 0, "type": "sg13g2_nor2_1",
                                    "connections": {"A": [3], "B": [6], "Y": [9]}}
        module["cells"]["gate"]["connections"]["B"] = [9]

    mixed, events = mixed_run(tmp_path, edited_split(tmp_path, edit), "--analog-nets", "y,pd")
    assert transistor_cells(mixed)[5] == ("sg13g2_nor2_1", ["n9", "pd", "q", "vddd", "vss"])
    assert sorted(event_cells(events)) == [2, 3]
    assert vector(mixed, "ainto")[0] == ["clk", "a", "n9", "pd_n"]
    assert pin_capacitors(mixed)["n9"] == within(2.97812e-15)


def test_tie_shared_by_both_sides(tmp_path):
    def edit(module):
        module["cells"]["gate"]["connections"]["B"] = ["1"]

    mixed, _ = mixed_run(tmp_path, edited_split(tmp_path, edit), "--analog-nets", "y,pd")
    assert transistor_cells(mixed)[4][0] == "sg13g2_nand3_1"


def test_tie_on_analog_port_stays_transistor(tmp_path):
    def edit(module):
        module["ports"]["low"] = {"direction": "output", "bits": ["0"]}

    mixed, _ = mixed_run(tmp_path, edited_split(tmp_path, edit), "--analog-nets", "y,pd,low")
    assert ("sg13g2_tielo", ["low", "vddd", "vss"]) in transistor_cells(mixed).values()


# SYNTHESISED SEQUENCER
@pytest.fixture(scope="module")
def synthesised():
    result = subprocess.run(["make", "-s", "seq"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tuple((RUN_DIR / name).read_text() for name in ("wake_seq.sp", "wake_seq_mixed.sp", "wake_seq_events.v"))


def test_synthesised_split(synthesised):
    whole, mixed, events = synthesised
    cells = transistor_cells(whole)
    kept = transistor_cells(mixed)

    on_analog = {number for number, (_, nodes) in cells.items() if {"rst", "pre", "pd"} & set(nodes)}
    assert set(kept) == on_analog
    assert sorted(cell_type for cell_type, _ in kept.values()) == ["sg13g2_a21oi_1"] + ["sg13g2_inv_1"] * 3
    assert all(kept[number] == cells[number] for number in kept)

    analog, _ = vector(mixed, "ainto")
    assert analog[:2] == ["clk", "comp"]
    assert not {"rst", "pre", "pd"} & set(analog)
    leaving = re.findall(r"^aout_(\w+) ", mixed, re.M)
    assert "hit" in leaving and not {"rst", "pre", "pd"} & set(leaving)
    assert re.search(r"^aout_hit \[hit_event\] \[hit\] out_hit$", mixed, re.M)

    # clk reaches the CLK pins of the two lgcp_1 gates (0.00493856 pF each) and comp
    # the CLK of one dfrbpq_1 and the D of another (0.00276976 and 0.00141954 pF).
    capacitors = pin_capacitors(mixed)
    assert capacitors["clk"] == within(2 * 4.93856e-15)
    assert capacitors["comp"] == within(2.76976e-15 + 1.41954e-15)

    inputs, outputs = vector(mixed, "aevents")
    assert verilog_ports(events) == ([node[:-6] for node in inputs], [node[:-6] for node in outputs])
    assert outputs[-1] == "armed_event"
    assert re.search(r"^aprobe_armed \[armed_event\] \[armed\] probe$", mixed, re.M)


def test_synthesised_cells_once(synthesised):
    whole, mixed, events = synthesised
    pins = kit_pins()
    cells = transistor_cells(whole)
    kept = transistor_cells(mixed)
    moved = event_cells(events)

    assert not set(kept) & set(moved)
    assert set(kept) | set(moved) == set(cells)
    for number, (cell_type, connections) in moved.items():
        expected = dict(zip(pins[cell_type], cells[number][1]))
        assert cells[number][0] == cell_type
        assert connections == {pin: node for pin, node in expected.items() if pin not in SUPPLIES}, number


def test_synthesised_runs_in_ngspice(tmp_path, synthesised):
    # Missing tools must fail here, never skip
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"

    mixed_run(tmp_path, RUN_DIR / "wake_seq.json", "--analog-nets", "rst,pre,pd", "--probes", "armed",
              top="wake_seq")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", "events.vvp", "-s", "wake_seq_events", "events.v",
         str(CELL_VERILOG / "sg13g2_stdcell.v"), str(CELL_VERILOG / "sg13g2_udp.v")],
        cwd=tmp_path, capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    # pd is released at 81 ns and the clock rises at 100 ns + k * 50 ns. As in the
    # channel benches, rst falls on edge 13, pre on edge 17 and armed rises on
    # edge 31. A comp pulse at 2010 ns is caught and hit is high for edge 41 only.
    deck = tmp_path / "run.sp"
    deck.write_text(f"""mixed sequencer run
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {CELL_SPICE}
.include mixed.sp
xseq clk pd comp hit rst pre vddd vss wake_seq_mixed
vvddd vddd 0 1.2
vvss vss 0 0
vclk clk 0 pulse(0 1.2 100n 1n 1n 24n 50n)
vpd pd 0 pwl(0 1.2 80n 1.2 81n 0)
vcomp comp 0 pulse(0 1.2 2010n 1n 1n 5n 10u)
.control
pre_osdi {KIT}/libs.tech/ngspice/osdi/psp103.osdi
tran 0.1n 2.4u
meas tran rst_fall when v(rst)=0.6 fall=1
meas tran pre_fall when v(pre)=0.6 fall=1
meas tran armed_rise when v(xseq.armed)=0.6 rise=1
meas tran hit_rise when v(hit)=0.6 rise=1
meas tran hit_fall when v(hit)=0.6 fall=1
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    times = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}

    edge = 100.5e-9
    expected = {"rst_fall": edge + 13 * 50e-9, "pre_fall": edge + 17 * 50e-9, "armed_rise": edge + 31 * 50e-9,
                "hit_rise": edge + 41 * 50e-9, "hit_fall": edge + 42 * 50e-9}
    for name, time in expected.items():
        assert times.get(name) == pytest.approx(time, abs=5e-9), name


# GARBLED INPUTS
def failing_run(tmp_path, *args):
    paths = [tmp_path / name for name in ("out.sp", "mixed.sp", "events.v")]
    result = run_script(*args, paths[0], "--mixed", paths[1], "--events", paths[2])
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not any(path.exists() for path in paths)
    return result.stderr


def test_garbled_json_fails(tmp_path):
    stderr = failing_run(tmp_path, "--top", "pin_trap", "--analog-nets", "q", CASES / "wake_seq_garbled.json")
    assert "not valid JSON" in stderr


def test_analog_net_not_a_port_fails(tmp_path):
    stderr = failing_run(tmp_path, "--top", "split", "--analog-nets", "y,pd_n", SPLIT)
    assert "pd_n" in stderr


def test_missing_liberty_fails(tmp_path):
    liberty = PDK_ROOT / "nokit" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    stderr = failing_run(tmp_path, "--top", "split", "--analog-nets", "y,pd", "--liberty", liberty, SPLIT)
    assert "nokit" in stderr


def test_garbled_liberty_fails(tmp_path):
    liberty = CASES / "liberty_garbled.lib"
    stderr = failing_run(tmp_path, "--top", "split", "--analog-nets", "y,pd", "--liberty", liberty, SPLIT)
    assert "capacitance" in stderr


def test_probe_off_the_event_side_fails(tmp_path):
    stderr = failing_run(tmp_path, "--top", "split", "--analog-nets", "y,pd", "--probes", "pd_n", SPLIT)
    assert "pd_n" in stderr


def test_mixed_without_events_fails(tmp_path):
    paths = tmp_path / "out.sp", tmp_path / "mixed.sp"
    result = run_script("--top", "split", "--analog-nets", "y,pd", SPLIT, paths[0], "--mixed", paths[1])
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not any(path.exists() for path in paths)


def test_probe_named_twice_fails(tmp_path):
    def edit(module):
        module["cells"]["spare"] = {"hide_name": 0, "type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [9]}}

    failing_run(tmp_path, "--top", "split", "--analog-nets", "y,pd", "--probes", "n9,n9", edited_split(tmp_path, edit))
