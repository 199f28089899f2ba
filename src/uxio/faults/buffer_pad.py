"""Planted faults of the pad side, each derived from the same dataclasses as the healthy design.

- CVD deleted: the VDDIO detector without its MiM plates on VD; the vd_spike check must fail.
- MP18 opened: the floating n-well's pad-side selector left unconnected; meant for the leakage
  check (char/buffer.py measures the leakage with it at every run and `uxio check` lists it
  while the leakage row does not catch it). In this design it cannot: MP18 is redundant at DC
  (see circuit/floating_nwell.py: MP3 conducts in receive, so MP16/MP17 tie the well to the
  pad); catching it needs a receive mode with MP3 off, i.e. a change of the stage.
"""
from __future__ import annotations

import dataclasses

from uxio.circuit.output_buffer import OutputBuffer
from uxio.circuit.pad_side import PadSide
from uxio.circuit.vddio_detector import VddioDetector

CVD_DELETED = "cvd_deleted"
MP18_OPEN = "mp18_open"


def cvd_deleted(blk: PadSide | OutputBuffer) -> PadSide | OutputBuffer:
    """The pad side or the whole OutputBuffer with its VDDIO detector's CVD removed."""
    name = next(f.name for f in dataclasses.fields(blk)
                if isinstance(getattr(blk, f.name), VddioDetector))
    return dataclasses.replace(blk, **{name: dataclasses.replace(getattr(blk, name), n_cvd=0)})


def mp18_open(pad: PadSide) -> PadSide:
    st = pad.stage
    return dataclasses.replace(pad, stage=dataclasses.replace(
        st, nwell=dataclasses.replace(st.nwell, mp18_open=True)))
