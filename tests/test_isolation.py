"""The sampler's isolbox, which the sign-off's LVS cannot compare, checked on the drawn first resonator.

The schematic gives each of the four samplers an isolbox of 8 um x 12 um. The layout must hold
one n-buried region (GDS 32/0) per sampler, closed by an n-well ring, with the sampler's isolated
devices inside the ring, and no other n-buried region.
"""

import os
import re

import pytest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
GDS = os.path.join(ROOT, "build", "layout", "resonator1.gds")
SAMPLER = os.path.join(ROOT, "build", "xschem", "sampler.spice")
NBULAY = (32, 0)
NWELL = (31, 0)
ACTIVE = (1, 0)
GATE_POLY = (5, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn():
    if not os.path.isfile(GDS):
        pytest.fail(f"{GDS} is missing: run make layout")
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    return layout, top


def isolbox_size():
    if not os.path.isfile(SAMPLER):
        pytest.fail(f"{SAMPLER} is missing: run make xschem")
    for line in open(SAMPLER):
        if " isolbox " in line:
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
            return float(sizes["l"]), float(sizes["w"])
    pytest.fail("the sampler schematic has no isolbox")


def test_one_isolation_box_per_sampler(drawn):
    layout, top = drawn
    boxes = list(region(layout, top, NBULAY).each())
    assert len(boxes) == 4


def test_each_box_is_the_schematic_size(drawn):
    length, width = isolbox_size()
    layout, top = drawn
    for polygon in region(layout, top, NBULAY).each():
        box = polygon.bbox()
        sides = sorted((box.width() * layout.dbu, box.height() * layout.dbu))
        # the n-buried layer sits inside the box's well ring
        assert sides[0] <= min(length, width) and sides[1] <= max(length, width)
        assert sides[0] >= min(length, width) - 1.0 and sides[1] >= max(length, width) - 1.0


def test_each_box_is_ringed_by_nwell_and_holds_the_devices(drawn):
    layout, top = drawn
    nwell = region(layout, top, NWELL)
    gates = region(layout, top, ACTIVE) & region(layout, top, GATE_POLY)
    um = int(round(1.0 / layout.dbu))
    for polygon in region(layout, top, NBULAY).each():
        # the n-buried layer keeps 0.4 um inside the box's outer edge
        outer = db.Region(polygon).sized(int(0.4 * um))
        ring = outer - outer.sized(-um)
        core = outer.sized(-int(1.1 * um))
        # the well ring closes the box, and no n-well crosses its core
        assert (ring - nwell).area() < 0.05 * ring.area()
        assert (core & nwell).is_empty()
        # m1, m3, m9 and m10 of the sampler sit in the box
        assert (gates & core).count() >= 4
