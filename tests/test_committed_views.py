"""The committed behavioural views are held against a fresh fit: a resize must show up."""
import re

from uxio.agree import committed_views
from uxio.cli import VIEWS

VIEW_DIR = VIEWS / "default"


def _fresh(**scale):
    text = (VIEW_DIR / "strongarm.va").read_text()
    for name, k in scale.items():
        text = re.sub(rf"(parameter real {name} = )([-+0-9.eE]+)",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * k:.9g}", text)
    return {"strongarm.va": text, "logic_control.v": (VIEW_DIR / "logic_control.v").read_text()}


def test_committed_views_agree_with_themselves():
    assert committed_views(VIEW_DIR, _fresh()).ok


def test_a_resized_comparator_breaks_the_committed_model():
    res = committed_views(VIEW_DIR, _fresh(tau=1.3))
    assert not res.ok and any("tau" in f for f in res.failures)


def test_within_fit_noise_is_tolerated():
    assert committed_views(VIEW_DIR, _fresh(tau=1.02)).ok
