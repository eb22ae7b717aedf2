import pytest

from pinch_check.rows import KitError, kit_row, load_rows, pdk_root

ROWS = load_rows()


@pytest.fixture(scope="module")
def kit():
    return kit_row(pdk_root())


def test_site_matches_kit(kit):
    assert (ROWS.SITE_WIDTH, ROWS.ROW_HEIGHT) == (kit["site_width"], kit["row_height"])


def test_rails_match_kit(kit):
    assert kit["rails"]["VSS"] == {"width": ROWS.RAIL_WIDTH, "centre": 0}
    assert kit["rails"]["VDD"] == {"width": ROWS.RAIL_WIDTH, "centre": ROWS.ROW_HEIGHT}


def test_nwell_matches_kit(kit):
    assert kit["nwell"] == {
        "bottom": ROWS.NWELL_BOTTOM,
        "top": ROWS.NWELL_TOP,
        "overhang_left": ROWS.NWELL_OVERHANG,
        "overhang_right": ROWS.NWELL_OVERHANG,
    }


def test_gate_pitch_is_not_the_site(kit):
    assert ROWS.unit_cell_width == 640
    assert ROWS.unit_cell_height == kit["row_height"]


def test_wrong_pdk_root_names_the_path(tmp_path):
    wrong = tmp_path / "nokit"
    with pytest.raises(KitError, match=str(wrong)):
        kit_row(wrong)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        pdk_root()


def test_garbled_kit_lef_fails(tmp_path):
    lef = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("SITE CoreSite\nEND CoreSite\n")
    with pytest.raises(KitError, match="no SIZE"):
        kit_row(tmp_path)
