import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "listed_cells.py"
spec = importlib.util.spec_from_file_location("listed_cells", SCRIPT)
listed_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(listed_cells)

CONFIG = """
[library]
cells = ["fri5t_seq", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]

[[bench]]
name = "margin"
command = "python3 benches/margin.py"
cell = ["fri5t_seq", "sky130_fd_sc_hd__buf_2"]
"""

NETLIST = """.subckt top a y VPWR VGND
X1 a VGND VGND VPWR VPWR n sky130_fd_sc_hd__buf_2
X2 clk n VGND VGND VPWR
+ VPWR y sky130_fd_sc_hd__dfxtp_1
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_instances_across_continuation_lines(tmp_path):
    path = write(tmp_path, "top.spice", NETLIST)
    assert listed_cells.instantiated(path) == {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"}


def test_cell_missing_from_a_bench_fails(tmp_path, capsys):
    config = write(tmp_path, "fri5t.toml", CONFIG)
    netlist = write(tmp_path, "top.spice", NETLIST)
    assert listed_cells.main(config, [netlist]) == 1
    assert "bench margin" in capsys.readouterr().err


def test_every_cell_listed_passes(tmp_path):
    config = write(tmp_path, "fri5t.toml", CONFIG.replace('"sky130_fd_sc_hd__buf_2"]', '"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]'))
    netlist = write(tmp_path, "top.spice", NETLIST)
    assert listed_cells.main(config, [netlist]) == 0


def test_no_kit_cell_at_all_fails(tmp_path):
    config = write(tmp_path, "fri5t.toml", CONFIG)
    netlist = write(tmp_path, "top.spice", ".subckt top a\n.ends\n")
    assert listed_cells.main(config, [netlist]) == 1


def test_missing_netlist_fails(tmp_path):
    config = write(tmp_path, "fri5t.toml", CONFIG)
    with pytest.raises(FileNotFoundError):
        listed_cells.main(config, [tmp_path / "absent.spice"])
