"""Netlist hygiene: one subckt name means one definition across every block we emit, so a top
level that includes several blocks' netlists simulates each block as it is alone."""
import re
from pathlib import Path

from uxio import char
from uxio.circuit.cells import Inverter
from uxio.configs import get_config
from uxio.sim.ngspice import model_lib_line, run_deck
from uxio.views.spice import netlist

VIEWS = Path(__file__).resolve().parents[1] / "views" / "default"


def _blocks():
    cfg = get_config("default")
    return {name: mod.block(cfg) for name, mod in char.characterizers().items()}


def _definitions(text: str) -> dict[str, str]:
    return {m.group(1): m.group(0) for m in
            re.finditer(r"^\.subckt (\S+) .*?^\.ends \1$", text, re.MULTILINE | re.DOTALL)}


def test_every_subckt_name_has_one_definition_across_blocks_and_views():
    texts = [netlist(b) for b in _blocks().values()]
    texts += [p.read_text() for p in sorted(VIEWS.glob("*.spice"))]
    seen: dict[str, str] = {}
    clashes = []
    for text in texts:
        for name, body in _definitions(text).items():
            if seen.setdefault(name, body) != body:
                clashes.append(name)
    assert not clashes, f"subckt names with different definitions: {sorted(set(clashes))}"
    assert len(seen) > len(texts), "expected shared children across blocks"


def test_a_variant_child_gets_its_own_name():
    """Two sizings of one cell class never share a name, in one netlist or across two."""
    from uxio.views.spice import content_name
    assert content_name(Inverter()) != content_name(Inverter(wn_um=1.0))
    assert content_name(Inverter()) == content_name(Inverter())


def _deck(blocks: dict, files: list[Path]) -> str:
    """Every block instantiated with its signal ports tied low through 1 Gohm, its supplies at
    0.1 V: too low for any latch to have gain, so the operating point is unique (at 1.8 V the
    latches' two states gave two answers); the leakage of each block, which follows every
    device's size, is printed from its own supply."""
    lines = ["* all blocks in one deck", model_lib_line("tt")]
    lines += [f".include {f}" for f in files]
    for name, blk in blocks.items():
        nets = []
        for p in blk.ports:
            if p == "vss":
                nets.append("0")
            elif p.startswith("vdd"):
                nets.append(f"{name}_{p}")
                lines.append(f"V{name}_{p} {name}_{p} 0 0.1")
            else:
                nets.append(f"{name}_{p}")
                lines.append(f"R{name}_{p} {name}_{p} 0 1e9")
        lines.append(f"X{name} {' '.join(nets)} {blk.cell_name}")
    lines += [".control", "op"]
    keys = [f"{name}_{p}" for name, blk in blocks.items() for p in blk.ports if p.startswith("vdd")]
    lines.append('echo "@@ ' + " ".join(f"{k} $&i(V{k})" for k in keys) + '"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_blocks_in_one_deck_draw_what_they_draw_alone(tmp_path):
    blocks = _blocks()
    files = {}
    for name, blk in blocks.items():
        files[name] = tmp_path / f"{name}.spice"
        files[name].write_text(netlist(blk))
    together = run_deck(_deck(blocks, list(files.values())), "all blocks", 1)[0]
    for name, blk in blocks.items():
        alone = run_deck(_deck({name: blk}, [files[name]]), name, 1)[0]
        for key, i_a in alone.items():
            assert abs(together[key] - i_a) <= 1e-3 * abs(i_a) + 1e-12, (key, together[key], i_a)
