import pytest

from tia import spice

# the locked corner values
LOCKED = [("typ", 27, 1990.1), ("high", -40, 2717.9), ("low", 85, 1479.9)]


@pytest.mark.parametrize("res, temp, value", LOCKED)
def test_xhigh_rs_locked_corners(res, temp, value):
    assert spice.xhigh_rs(res, temp) == pytest.approx(value, abs=0.05)


def test_xhigh_rs_falls_with_temperature():
    assert spice.xhigh_rs("typ", 85) < spice.xhigh_rs("typ", 27) < spice.xhigh_rs("typ", -40)
    assert spice.xhigh_rs("typ", 85) == pytest.approx(1723.0, abs=0.1)


def test_xhigh_rs_at_25_is_the_sheet():
    assert spice.xhigh_rs("high", 25) == 2300.0
    assert spice.xhigh_rs("low", 25) == 1700.0


def test_xhigh_rs_rejects_unknown_corner():
    with pytest.raises(ValueError):
        spice.xhigh_rs("nokit", 27)
    with pytest.raises(ValueError):
        spice.xhigh_rs("typ", 400)


@pytest.mark.parametrize("width, length, squares", [
    (1.41, 22.03, 21.9708 / 1.354),
    # below 0.69 the body narrows by 0.0672 (0.69 - w) more
    (0.35, 4.46, 4.4008 / 0.271152),
    (0.69, 6.3992, 10.0),
    (0.5, 8.68384, 20.0),
])
def test_xhigh_squares_by_hand(width, length, squares):
    assert spice.xhigh_squares(width, length) == pytest.approx(squares, rel=1e-9)


def test_xhigh_squares_match_across_widths():
    # the offset string's unit at w=1.41 and at w=0.35, drawn to one resistance
    assert spice.xhigh_squares(1.41, 22.03) == pytest.approx(spice.xhigh_squares(0.35, 4.46), rel=5e-4)
    assert spice.xhigh_squares(1.41, 22.03) / spice.xhigh_squares(1.41, 11.015) == pytest.approx(2.0054, rel=1e-4)


@pytest.mark.parametrize("width, length", [(1.41, 0.05), (0.05, 10.0), (float("nan"), 10.0), (1.41, float("inf"))])
def test_xhigh_squares_rejects_no_body(width, length):
    with pytest.raises(ValueError):
        spice.xhigh_squares(width, length)


def test_figures_reads_last_value():
    log = "code = 12\nnoise here\nz_mohm = 1.98\ncode = 13\n"
    assert spice.figures(log) == {"code": 13.0, "z_mohm": 1.98}


def test_figures_reads_a_measure_with_its_window():
    assert spice.figures("drawn               =  1.195049e+00 from=  2.75e-04 to=  2.85e-04\n") == {"drawn": 1.195049}


def test_figures_skips_garbled_lines():
    assert spice.figures("z_mohm = 1.9x8\nbw = \n") == {}


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run("broken\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path)


def test_run_reads_a_divider(tmp_path):
    log = spice.run("divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path)
    assert "v(b) = 2.5" in log


def test_kit_cell_found_and_missing():
    assert spice.kit_cell("sky130_fd_sc_hd__buf_2").startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    with pytest.raises(LookupError):
        spice.kit_cell("nokit__buf_2")
