import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from wrachop.npc import LICON, NPC, POLY, LayoutError, poly_contact_errors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "npc_short_of_gate_contacts.patch")

# one poly head with a 0.17 um contact at (1.0, 1.0); NPC around it by the given margins
CONTACT = (1.0, 1.0, 1.17, 1.17)


def write(path, npc=(0.1, 0.1, 0.1, 0.1), cell="core", extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    x1, y1, x2, y2 = CONTACT
    shapes = [(POLY, (0.5, 0.5, 2.0, 2.0)), (LICON, CONTACT)] + list(extra)
    if npc is not None:
        left, bottom, right, top_margin = npc
        shapes.append((NPC, (x1 - left, y1 - bottom, x2 + right, y2 + top_margin)))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_enclosed_by_the_rule_passes(tmp_path):
    assert poly_contact_errors(write(tmp_path / "a.gds")) == []


# the short gap between the contact's edge and NPC's edge, along x (0) or y (1)
@pytest.mark.parametrize("side, margins, axis, gap", [
    ("left", (0.05, 0.1, 0.1, 0.1), 0, (0.95, 1.0)),
    ("bottom", (0.1, 0.05, 0.1, 0.1), 1, (0.95, 1.0)),
    ("right", (0.1, 0.1, 0.095, 0.1), 0, (1.17, 1.265)),
    ("top", (0.1, 0.1, 0.1, 0.095), 1, (1.17, 1.265)),
])
def test_short_side_is_found_where_it_is(tmp_path, side, margins, axis, gap):
    errors = poly_contact_errors(write(tmp_path / f"{side}.gds", margins))
    assert len(errors) == 1
    *box, enclosure = errors[0]
    assert (box[axis], box[axis + 2]) == pytest.approx(gap, abs=1e-6)
    assert enclosure == pytest.approx(min(margins), abs=1e-6)


def test_contact_outside_npc_is_found(tmp_path):
    errors = poly_contact_errors(write(tmp_path / "bare.gds", npc=None))
    assert len(errors) == 1 and errors[0][4] is None
    assert errors[0][:4] == pytest.approx(CONTACT, abs=1e-6)


def test_contact_on_diffusion_is_not_a_poly_contact(tmp_path):
    # a licon off the poly needs no NPC
    assert poly_contact_errors(write(tmp_path / "d.gds", extra=[(LICON, (3.0, 3.0, 3.17, 3.17))])) == []


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(LayoutError):
        poly_contact_errors(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LayoutError):
        poly_contact_errors(str(garbled))
    with pytest.raises(LayoutError):
        poly_contact_errors(write(tmp_path / "other.gds", cell="other"))
    empty = db.Layout()
    empty.create_cell("core").shapes(empty.layer(*POLY)).insert(db.DBox(0, 0, 1, 1))
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LayoutError):
        poly_contact_errors(str(tmp_path / "empty.gds"))


def draw(tmp_path, patch=None):
    # the core drawn by a copy of the layout script, with a deliberate bug patched in if given
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "layout", "core.py"), copy / "layout" / "core.py")
    if patch:
        with open(patch) as text:
            subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=text, check=True)
    subprocess.run([sys.executable, "layout/core.py", "core.gds"], cwd=copy, check=True)
    return str(copy / "core.gds")


def test_drawn_core_encloses_every_poly_contact(tmp_path):
    assert poly_contact_errors(draw(tmp_path)) == []


def test_npc_short_of_the_gate_contacts_is_found(tmp_path):
    errors = poly_contact_errors(draw(tmp_path, FAULT))
    assert errors
    assert all(0.05 <= enclosure < 0.1 for *_, enclosure in errors)
