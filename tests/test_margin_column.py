import importlib.util
from pathlib import Path

import pytest

from fri5t.waveform import MeasureError

spec = importlib.util.spec_from_file_location("margin", Path(__file__).resolve().parent.parent / "benches/margin.py")
margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margin)

SCHEMATIC = """.subckt fri5t_bitcell BL WL READ VDD VSS
XMA BL WL Q VSS sky130_fd_pr__nfet_01v8 W=3 L=0.2
.ends
.subckt fri5t_column BL WL0 READ VDD VSS
Xcell0 BL WL0 READ VDD VSS fri5t_bitcell
.ends
"""

EXTRACTED = """.subckt fri5t_column BL WL0 WL15 READ VDD VSS
X0 xsense_sense BL xsense_foot VSS sky130_fd_pr__nfet_01v8 ad=0.7 w=2.4 l=0.15
X1 xsense_detect xsense_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=0.37 w=1.26 l=0.15
X2 BL WL0 xcell0_q VSS sky130_fd_pr__nfet_01v8 ad=0.435 w=3 l=0.2
X3 xcell15_q WL15 BL VSS sky130_fd_pr__nfet_01v8 ad=0.87 w=3 l=0.2
X4 VDD xcell1_x xcell1_q VDD sky130_fd_pr__pfet_01v8 ad=0.36 w=2.5 l=1
C0 BL VSS 3.1e-15
.ends
"""


def test_schematic_column_keeps_its_paths():
    margin.read_column(SCHEMATIC)
    assert not margin.COLUMN["flat"] and margin.COLUMN["bitcell"]
    assert margin.inside("xsense.sense") == "xcolumn15.xsense.sense"
    assert margin.COLUMN["devices"]["xcell0.xma"] == ("xcolumn15.xcell0.xma", "nfet")


def test_extracted_column_joins_paths_and_finds_devices_by_gate():
    margin.read_column(EXTRACTED)
    assert margin.COLUMN["flat"] and not margin.COLUMN["bitcell"]
    assert margin.inside("xsense.latch_n") == "xcolumn15.xsense_latch_n"
    devices = margin.COLUMN["devices"]
    assert devices["xsense.xmin"] == ("xcolumn15.x0", "nfet")
    assert devices["xsense.xmdetp"] == ("xcolumn15.x1", "pfet")
    assert devices["xcell15.xma"] == ("xcolumn15.x3", "nfet")
    assert devices["xcell1.xmf"] == ("xcolumn15.x4", "pfet")


def test_extracted_column_without_a_device_fails():
    with pytest.raises(MeasureError):
        margin.read_column(EXTRACTED.replace("X1 xsense_detect xsense_sense", "X1 xsense_detect other"))
