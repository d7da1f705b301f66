"""Tests of the bootstrapped switches' p-wells, in the drawn core and in the input-side leaf."""

from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUTS = {
    "timarc_bootswitch_out": ROOT / "build" / "layout" / "timarc_mdac_core.gds",
    "timarc_bootswitch": ROOT / "build" / "layout" / "timarc_bootswitch" / "timarc_bootswitch.gds",
}
DNWELL, NWELL, DIFF, POLY = (64, 18), (64, 20), (65, 20), (66, 20)


def region(layout, cell, layer):
    return klayout.Region(cell.begin_shapes_rec(layout.layer(*layer)))


@pytest.fixture(scope="module", params=sorted(LAYOUTS))
def boot(request):
    gds = LAYOUTS[request.param]
    assert gds.exists(), f"{gds.relative_to(ROOT)} is missing: run make first"
    print("reading", request.param, "from", gds.relative_to(ROOT))
    layout = klayout.Layout()
    layout.read(str(gds))
    cell = layout.cell(request.param)
    assert cell is not None
    return layout, cell


def test_each_p_well_holds_its_devices(boot):
    layout, cell = boot
    wells = list(region(layout, cell, DNWELL).merged().each())
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    counts = sorted(gates.interacting(klayout.Region(well)).count() for well in wells)
    print("transistors in each deep n-well:", counts)
    # M8 alone, and M6, M7 and M16 on the bottom plate
    assert counts == [1, 3]


def test_each_deep_n_well_is_ringed(boot):
    layout, cell = boot
    dbu = layout.dbu
    nwell = region(layout, cell, NWELL)
    for well in region(layout, cell, DNWELL).merged().each():
        edge = klayout.Region(well).sized(round(0.4 / dbu)) - klayout.Region(well).sized(-round(1.03 / dbu))
        missing = edge - nwell
        print("ring gap area", missing.area() * dbu * dbu)
        assert missing.is_empty()
