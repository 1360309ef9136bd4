"""The drawn LC chain against the kit's implant enclosure rules nsd.5a and psd.5a (0.125 um around
diffusion and tap, except where the other implant butts), which the kit's KLayout deck that signoff
runs does not hold."""
import importlib.util
from pathlib import Path

import klayout.db as db

ENCLOSURE = 125  # nm, nsd.5a and psd.5a


def lcchain():
    path = Path(__file__).parents[1] / "layout" / "lcchain.py"
    spec = importlib.util.spec_from_file_location("lcchain", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LCCHAIN = lcchain()
LAYERS = {name: LCCHAIN.LAYERS[name] for name in ("diff", "tap", "nsdm", "psdm")}


def bare(layout, top):
    """Per rule, the parts of a 0.125 um band around its implant's diffusion and tap that no
    implant covers."""
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))) for name, pair in LAYERS.items()}
    difftap = region["diff"] + region["tap"]
    found = {}
    for rule, own, other in (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm")):
        inner = difftap & region[own]
        found[rule] = [box.bbox() for box in (inner.sized(ENCLOSURE) - region[own] - region[other]).each()]
    return found


def drawn(*boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    return layout, top


def test_lcchain_implants_enclose_diffusion_and_tap():
    layout, top = LCCHAIN.build()
    found = bare(layout, top)
    assert found == {"nsd.5a": [], "psd.5a": []}, found


def test_tap_to_the_implant_edge_is_found():
    layout, top = drawn(("tap", 0.0, 0.0, 2.0, 0.4), ("nsdm", 0.0, -0.125, 2.125, 0.525))
    found = bare(layout, top)
    assert len(found["nsd.5a"]) == 1 and found["psd.5a"] == []
    assert found["nsd.5a"][0].left == -ENCLOSURE


def test_short_enclosure_is_found_on_p():
    layout, top = drawn(("diff", 0.0, 0.0, 1.0, 0.5), ("psdm", -0.125, -0.125, 1.1, 0.625))
    found = bare(layout, top)
    assert found["nsd.5a"] == [] and len(found["psd.5a"]) == 1
    assert found["psd.5a"][0].right == 1125


def test_butted_tap_and_full_enclosure_pass():
    layout, top = drawn(("tap", 0.0, 0.0, 1.0, 0.4), ("psdm", -0.125, -0.125, 1.0, 0.525),
                        ("diff", 1.0, 0.0, 2.0, 0.4), ("nsdm", 1.0, -0.125, 2.125, 0.525))
    assert bare(layout, top) == {"nsd.5a": [], "psd.5a": []}
