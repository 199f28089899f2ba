"""Planted faults of the pad side, each derived from the same dataclasses as the healthy design.

- CVD deleted: the VDDIO detector without its MiM plates on VD; the vd_spike check must fail.
- MP18 opened: the floating n-well's pad-side selector left unconnected; meant for the leakage
  check (see tests/test_buffer_pad.py for what the leakage bench measures with it).
"""
from __future__ import annotations

import dataclasses

from uxio.char.buffer_pad import PadSide

CVD_DELETED = "cvd_deleted"
MP18_OPEN = "mp18_open"


def cvd_deleted(pad: PadSide) -> PadSide:
    return dataclasses.replace(pad, detector=dataclasses.replace(pad.detector, n_cvd=0))


def mp18_open(pad: PadSide) -> PadSide:
    st = pad.stage
    return dataclasses.replace(pad, stage=dataclasses.replace(
        st, nwell=dataclasses.replace(st.nwell, mp18_open=True)))
