from agc_primitives.schematic import units


def test_wide_devices_split_into_equal_units():
    assert units(1600) == (16, 100)
    assert units(450) == (5, 90)
    assert units(100) == (1, 100)
    assert units(100.5) == (2, 50.25)

    # 250 um does not split into three units on the grid, so it takes four
    assert units(250) == (4, 62.5)
