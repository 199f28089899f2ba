"""Parameter errors a user meets: one line naming the field they set, typed fields everywhere."""
from __future__ import annotations

import dataclasses

import pytest

from uxio import char, cli
from uxio.circuit.block import Block
from uxio.circuit.strongarm import StrongArm
from uxio.configs import CONFIGS, get_config
from uxio.kit.devices import Device, Mosfet, ParameterError


def test_error_names_the_field_the_user_set_then_the_leaf():
    with pytest.raises(ParameterError) as e:
        StrongArm(w_in_um=0.1)
    msg = str(e.value)
    assert msg.startswith("StrongArm.w_in_um=0.1: Mosfet.w_um=0.1") and "\n" not in msg


def test_wrong_type_is_a_one_line_error_not_a_type_error():
    with pytest.raises(ParameterError, match=r"^StrongArm\.w_in_um='40': must be float, not str$"):
        StrongArm(w_in_um="40")


def test_bool_is_not_an_integer():
    with pytest.raises(ParameterError, match=r"Mosfet\.nf=True: must be int"):
        Mosfet("nfet_01v8", 1.0, 0.15, nf=True)
    Mosfet("nfet_01v8", 1, 0.15)  # an int is a fine float


def _blocks() -> dict[type, Block]:
    """One instance of every block class in every configuration's tree."""
    out: dict[type, Block] = {}
    for cfg in map(get_config, CONFIGS):
        for mod in char.characterizers().values():
            top = mod.block(cfg)
            out.setdefault(type(top), top)
            for _, c in top.walk():
                if isinstance(c, Block):
                    out.setdefault(type(c), c)
    return out


def test_every_block_field_is_type_checked():
    checked = 0
    for cls, blk in _blocks().items():
        for f in dataclasses.fields(blk):
            if isinstance(getattr(blk, f.name), (int, float, str, Block, Device)):
                with pytest.raises(ParameterError, match=rf"^{cls.__name__}\.{f.name}=\[\]"):
                    dataclasses.replace(blk, **{f.name: []})
                checked += 1
    assert checked > 20


def test_cli_gives_one_line_for_a_bad_configuration(capsys):
    assert cli.main(["netlist", "strongarm", "--config", "nope"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("uxio: error: unknown configuration 'nope'") and "\n" not in err
