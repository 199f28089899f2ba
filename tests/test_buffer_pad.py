"""Pad side of the buffer: output stage, floating n-well, VDDIO detector (structure)."""
from __future__ import annotations

import pytest

from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector
from uxio.kit.devices import ParameterError
from uxio.views.spice import netlist


def test_stage_ports_are_the_published_contract():
    assert OutputStage.ports == ("vddio", "vddi", "vss", "pad", "vd", "vdn", "vbh", "vbl",
                                 "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")
    assert VddioDetector.ports == ("vddio", "vddi", "vss", "vd", "vdn", "vbh", "vbl")


def test_stage_netlist_names_mp18_and_carries_diffusion():
    text = netlist(OutputStage())
    assert "XMP18 " in text and ".subckt floating_nwell" in text
    mn3 = next(l for l in text.splitlines() if l.startswith("XMN3 "))
    assert " ad=" in mn3 and " ps=" in mn3


def test_cvd_plates_validated():
    assert "XCVD " not in netlist(VddioDetector(n_cvd=0))
    with pytest.raises(ParameterError, match="n_cvd"):
        VddioDetector(n_cvd=-1)
