import re

import pytest

from tia import spice

DECKS = [spice.ROOT / "bench/comp.sp", spice.ROOT / "bench/comp_short.sp"]


def worst_definition(path):
    match = re.search(r"^define worst\(.*$", path.read_text(), re.M)
    if not match:
        raise LookupError(f"{path} defines no worst()")
    return match[0]


def pick(folder, first, second, path=DECKS[0]):
    deck = "\n".join(["worse of two cases", "v1 a 0 1", "r1 a 0 1k", ".control", "op", worst_definition(path),
                      f"let picked = worst({first}, {second})", "print picked", ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder))["picked"]


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
@pytest.mark.parametrize("first, second, expected", [
    (0.4, -1.7, -1.7),
    (-1.7, 0.4, -1.7),
    (1.2, -0.3, 1.2),
    (-0.3, 1.2, 1.2),
    (-2.6, 2.5, -2.6),
    (2.5, -2.6, -2.6),
])
def test_worst_keeps_the_larger_magnitude_and_its_sign(tmp_path, path, first, second, expected):
    assert pick(tmp_path, first, second, path) == pytest.approx(expected)


def test_worst_of_equal_cases(tmp_path):
    assert pick(tmp_path, 0.5, 0.5) == pytest.approx(0.5)


def test_worst_with_a_missing_case_fails(tmp_path):
    with pytest.raises(RuntimeError):
        pick(tmp_path, 0.4, "")
