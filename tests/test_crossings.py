# ----------------------------------------------------------------------------
# test_crossings.py  configuration of the crossing corners
# ----------------------------------------------------------------------------

import tomllib

import pytest

from hogback import crossings

SOURCE = '''include = "signoff/lowpass.limits.toml"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[fault]]
patch = "tests/faults/one.patch"
fails = "spec:startup"

[[fault]]
patch = "tests/faults/two.patch"
fails = "spec:loop"
'''


def test_faults_removed_and_corners_added():
    config = tomllib.loads(crossings.configuration(SOURCE))
    assert "fault" not in config
    assert config["patience"] == 4
    assert [bench["name"] for bench in config["bench"]] == ["loop", "sequence_edge", "tone", "section_tone"]
    names = [corner["name"] for corner in config["corner"]]
    assert names == [entry[0] for entry in crossings.CROSSINGS + crossings.EXTRA_CORNERS]


def test_each_crossing_pairs_opposite_ends():
    corners = {corner["name"]: corner for corner in tomllib.loads(crossings.configuration(SOURCE))["corner"]}
    assert corners["ss_low_passive"]["process"] == "ss" and corners["ss_low_passive"]["res"] == "low"
    assert corners["ff_high_passive"]["process"] == "ff" and corners["ff_high_passive"]["cap"] == "high"
    assert corners["ff_1v62_hot"]["vdd"] == 1.62 and corners["ff_1v62_hot"]["temp"] == 85
    assert corners["ff_1v98_cold"]["temp"] == -40


def test_a_fault_left_in_fails():
    with pytest.raises(ValueError):
        crossings.configuration(SOURCE.replace("[[fault]]\npatch = \"tests/faults/two", "[[ fault ]]\npatch = \"tests/faults/two"))
