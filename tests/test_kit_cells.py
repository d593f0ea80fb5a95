"""layout/kit_cells.py's reading of Magic's netlist against the kit library's, on small cells typed here."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import kit_cells  # noqa: E402

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
# Magic's order of the ports differs from the kit library's; one device is written on two lines
LAID = """* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A Y VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.0312f
C1 Y VNB 0.19f
.ends
"""
NAME = "sky130_fd_sc_hd__inv_1"


def checked(laid):
    kit = kit_cells.subcircuits(KIT)[NAME]
    return kit_cells.checked_cell(NAME, kit, kit_cells.subcircuits(laid)[NAME])


def test_cell_takes_the_kit_port_order_and_keeps_its_capacitors():
    text = checked(LAID)
    assert text.splitlines()[0] == f".subckt {NAME} A VGND VNB VPB VPWR Y"
    assert "C0 A Y 0.0312f" in text and "C1 Y VNB 0.19f" in text
    assert "as=0.26 ps=2.52" in text


@pytest.mark.parametrize("laid", [
    LAID.replace("A Y VGND VPWR VNB VPB", "A Y VGND VPWR VNB"),          # a port lost
    LAID.replace("X1 Y A VPWR", "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX2 Y A VPWR"),  # a device more
    LAID.replace(" ad=0.169 pd=1.82 as=0.169 ps=1.82", ""),               # no junction areas
    LAID.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"),                # not a kit device
])
def test_cell_that_differs_from_the_kit_fails(laid):
    with pytest.raises(ValueError):
        checked(laid)


def test_missing_cell_is_not_read():
    assert NAME not in kit_cells.subcircuits(LAID.replace(".ends", ""))
