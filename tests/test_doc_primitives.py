import importlib.util
from pathlib import Path

import pytest

from agc_primitives.placement import load_record

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("primitives_doc", ROOT / "doc" / "primitives.py")
primitives_doc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(primitives_doc)


def test_committed_table_is_current():
    assert (ROOT / "doc" / "primitives.rst").read_text() == primitives_doc.render()


def test_tap_ring_area_against_hand_calculation():
    # 4 x 3 um inside, 0.41 um of tap on each side, psdm 0.125 um beyond the tap
    side = lambda inner: inner + 2 * 0.41 + 2 * 0.125
    record = load_record(ROOT / "cells" / "tapring_p_4x3.toml")

    assert primitives_doc.area_um2(record) == pytest.approx(side(4.0) * side(3.0), abs=1e-6)
    assert primitives_doc.area_um2(record) == pytest.approx(20.635, abs=1e-3)


def test_device_sizes_add_up_units():
    record = load_record(ROOT / "cells" / "mirror_n_1x4.toml")

    assert primitives_doc.device_sizes(record) == "A: W = 2 um, B: W = 8 um"
