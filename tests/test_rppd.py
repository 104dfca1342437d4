"""The rppd leaf: its netlist lines and where it fits on a row template.

The LVS lengths below are what the kit's LVS extracted from the cell drawn
by egtam.cells.rppd (SG13_dev PCell at ps 0.18 um), one run per size.
"""
import pytest

from egtam import netlist
from egtam.cells import devices, rppd

EXTRACTED_L = {(0.5, 2, 0): 2, (0.5, 4, 1): 4.5, (0.5, 2, 2): 2.73, (0.5, 10, 3): 10.845,
               (0.5, 20, 4): 20.915, (0.5, 3.335, 5): 4.3, (0.5, 2, 6): 2.995, (0.5, 20, 7): 21.02,
               (0.5, 3.335, 8): 4.375, (0.5, 19.2, 9): 20.255, (1, 5, 2): 6.395, (1, 5, 5): 6.795,
               (1, 5, 8): 6.93, (0.75, 7.5, 3): 8.72, (0.75, 7.5, 6): 8.925}


@pytest.mark.parametrize("size", sorted(EXTRACTED_L))
def test_cdl_length_is_what_lvs_extracts(size):
    assert netlist.rppd_lvs_l_um(*size) == pytest.approx(EXTRACTED_L[size], abs=1e-9)


def test_lines():
    sub = netlist.rppd(0.5, 19.2, 9)
    assert "RR PLUS MINUS VSS rppd w=0.5u l=20.255u ps=0.18u b=9 m=1" in netlist.write(sub, "cdl")
    assert "XR PLUS MINUS VSS rppd w=0.5u l=19.2u ps=0.18u b=9 m=1" in netlist.write(sub, "spice")
    # without a bend the extractor measures no spacing: ps would not match
    assert "RR PLUS MINUS VSS rppd w=0.5u l=4u b=0 m=1" in netlist.write(netlist.rppd(0.5, 4, 0), "cdl")


def test_fit_on_the_default_row():
    tpl = devices.DEFAULT_TEMPLATE
    assert rppd.fits(netlist.rppd(0.5, 20, 2), tpl)
    big = netlist.rppd(0.5, 19.2, 9)
    assert not rppd.fits(big, tpl)
    need = rppd.template_for(big, tpl)
    assert rppd.fits(big, need) and (need.wn_max, need.height) == (5750, 9810)
    assert not rppd.fits(big, devices.Template(need.wn_max - 250, need.wp_max))
