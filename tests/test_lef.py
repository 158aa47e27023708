from layout import lef


def macro():
    return lef.macro("block", (-0.6, 2.0, 10.4, 22.0),
                     {"in": ("INPUT", "SIGNAL", {"TopMetal1": [(1.0, 3.0, 2.5, 4.25)]})},
                     {"Metal1": [(-0.6, 2.0, 0.4, 3.0)], "Metal2": []})


def test_size_and_origin_from_the_box():
    text = macro()
    assert "  ORIGIN 0.6 -2 ;" in text
    assert "  SIZE 11 BY 20 ;" in text


def test_pin_rectangle_moves_with_the_origin():
    lines = macro().splitlines()
    start = lines.index("  PIN in")
    assert lines[start + 1:start + 3] == ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
    assert lines[start + 4:start + 6] == ["      LAYER TopMetal1 ;", "        RECT 1.6 1 3.1 2.25 ;"]


def test_obstruction_from_a_known_box():
    lines = macro().splitlines()
    start = lines.index("  OBS")
    assert lines[start + 1:start + 4] == ["    LAYER Metal1 ;", "      RECT 0 0 1 1 ;", "  END"]


def test_negative_zero_reads_as_zero():
    assert lef.number(-0.0) == "0"
    assert lef.number(0.0004) == "0"
    assert lef.number(12.5) == "12.5"
