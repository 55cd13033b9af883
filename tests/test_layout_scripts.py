import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import verilog_to_spice  # noqa: E402

# WIRE LOADS
NETLIST = """\
.subckt empiq A B VSS
xblock A B VSS block
.ends empiq
.subckt block IN OUT VSS
xcell IN MID VSS leaf
xother MID OUT VSS leaf
xwires MID VSS block_wire_loads
.ends block
"""

LEAF = """\
* leaf, extracted by Magic
.subckt leaf IN OUT VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 IN VSS 2e-15
Cw1 OUT VSS 3e-15
Cw2 IN OUT 1e-15
.ends
"""


def wire_loads(tmp_path, macro_caps):
    (tmp_path / "netlist.spice").write_text(NETLIST)
    (tmp_path / "leaf.spice").write_text(LEAF)
    lines = ["* empiq, extracted by Magic", ".subckt empiq A B VSS"]
    lines += [f"Cw{index} {a} {b} {value}" for index, (a, b, value) in enumerate(macro_caps)]
    (tmp_path / "empiq.spice").write_text("\n".join(lines + [".ends", ""]))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wire_loads.py"), str(tmp_path), "leaf",
                           str(tmp_path / "netlist.spice")], capture_output=True, text=True)


def test_wire_load_is_the_macro_less_both_leaves(tmp_path):
    # MID is OUT of xcell (3 + 1 fF) and IN of xother (2 + 1 fF), so 7 fF of 12 are the cells'
    result = wire_loads(tmp_path, [("xblock_mid", "VSS", 10e-15), ("xblock_mid", "A", 2e-15)])
    assert result.returncode == 0, result.stderr
    assert "c_mid MID VSS 5.00f" in result.stdout
    assert ".subckt block_wire_loads MID VSS" in result.stdout


def test_wire_load_names_the_net_inside_its_instance(tmp_path):
    # The net is xblock_mid in the flat macro; a capacitor on A alone leaves it unfound
    result = wire_loads(tmp_path, [("A", "VSS", 10e-15), ("mid", "VSS", 10e-15)])
    assert result.returncode != 0
    assert "not in the macro's extraction" in result.stderr


def test_wire_load_below_the_cells_fails(tmp_path):
    result = wire_loads(tmp_path, [("xblock_mid", "VSS", 3e-15)])
    assert result.returncode != 0
    assert "more than the macro" in result.stderr


def wire_loads_without_leaf(tmp_path, drawn):
    """The macro's extraction alone, with DRAWN named as the drawn cells and no leaf extraction."""
    (tmp_path / "netlist.spice").write_text(NETLIST)
    (tmp_path / "empiq.spice").write_text(".subckt empiq A B VSS\nCw0 xblock_mid VSS 10e-15\n.ends\n")
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wire_loads.py"), str(tmp_path), drawn,
                           str(tmp_path / "netlist.spice")], capture_output=True, text=True)


def test_a_cell_that_is_not_drawn_keeps_its_share(tmp_path):
    result = wire_loads_without_leaf(tmp_path, "other")
    assert result.returncode == 0, result.stderr
    assert "c_mid MID VSS 10.00f" in result.stdout


def test_a_drawn_cell_without_its_extraction_fails(tmp_path):
    result = wire_loads_without_leaf(tmp_path, "leaf")
    assert result.returncode != 0


def test_wire_loads_without_the_macro_fail(tmp_path):
    (tmp_path / "netlist.spice").write_text(NETLIST)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wire_loads.py"), str(tmp_path), "leaf",
                             str(tmp_path / "netlist.spice")], capture_output=True, text=True)
    assert result.returncode != 0


# ROUTED NETLIST PORT ORDER
ROUTED = """\
module seq (a, b, y);
 input a;
 input b;
 output y;
 sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
"""
CELLS = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"


def test_ports_follow_the_listed_order():
    text = verilog_to_spice.to_spice(ROUTED, CELLS, ["y", "b", "a"])
    assert ".subckt seq y b a VDD VSS" in text
    assert "x_1_ a b VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in text


def test_ports_keep_the_module_order_unless_listed():
    assert ".subckt seq a b y VDD VSS" in verilog_to_spice.to_spice(ROUTED, CELLS)


def test_a_port_order_that_misses_a_port_fails():
    with pytest.raises(ValueError):
        verilog_to_spice.to_spice(ROUTED, CELLS, ["y", "a", "a"])


# PIN FILES
def test_pin_file_gives_the_pad_under_each_label(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal2 = layout.layer(69, 20)
    top.shapes(metal2).insert(db.Box(1000, 2000, 1600, 2600))
    top.shapes(layout.layer(69, 5)).insert(db.Text("OUT", db.Trans(1300, 2300)))
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 5000, 3000))
    layout.write(str(tmp_path / "block.gds"))
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "pins.py"), str(tmp_path / "block.gds"),
                    str(tmp_path / "block.tcl")], check=True)
    text = (tmp_path / "block.tcl").read_text()
    assert "set bbox(block) {0.000 0.000 5.000 3.000}" in text
    assert "set pins(block,OUT) {metal2 1.300 2.300 1.000 2.000 1.600 2.600}" in text


def test_pin_file_refuses_a_label_on_no_metal(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("block")
    top.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 600, 600))
    top.shapes(layout.layer(69, 5)).insert(db.Text("OUT", db.Trans(3000, 3000)))
    layout.write(str(tmp_path / "block.gds"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "pins.py"), str(tmp_path / "block.gds"),
                             str(tmp_path / "block.tcl")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "stands on no metal2" in result.stderr


# MERGED FINGERS
import merge_fingers  # noqa: E402

FINGERS = """\
* pair, extracted by Magic
.subckt pair A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=4 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=4 ps=13 w=4 l=1
X2 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=4 l=1
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=2 l=1
X4 A B sky130_fd_pr__res_high_po w=1 l=10
X5 A B sky130_fd_pr__res_high_po w=1 l=10
C0 A VSS 2e-15
.ends
"""


def merged_devices(text):
    return [line.split() for line in merge_fingers.merge(text.splitlines(keepends=True)) if line.startswith("X")]


def test_merge_fingers_joins_one_transistor_with_its_drain_side_kept():
    devices = merged_devices(FINGERS)
    first = devices[0]
    assert first[:6] == ["X0", "A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    params = dict(token.split("=") for token in first[6:])
    # X1 is the same finger turned round: its source area is on net A, the kept drain
    assert float(params["ad"]) == pytest.approx(3.0) and float(params["as"]) == pytest.approx(1.0)
    assert float(params["pd"]) == pytest.approx(11.0) and float(params["ps"]) == pytest.approx(5.0)
    assert params["m"] == "2" and params["mult"] == "2"


def test_merge_fingers_keeps_other_nets_widths_and_non_transistors():
    devices = merged_devices(FINGERS)
    names = [device[0] for device in devices]
    assert names == ["X0", "X2", "X3", "X4", "X5"]
    for device in devices[1:]:
        assert not any(token.startswith(("m=", "mult=")) for token in device)
    lines = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert "C0 A VSS 2e-15\n" in lines and lines[-1] == ".ends\n"


def test_merge_fingers_refuses_a_device_with_a_multiplier():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n"])
