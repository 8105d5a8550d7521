import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import merge_fingers  # noqa: E402
from ldmeas import MeasureError  # noqa: E402

SCHEMATIC = """.subckt cascode out g x gnd
XM1 out g x gnd sg13_hv_nmos w=20u l=0.45u ng=2 m=2
XR2 g gnd gnd rppd w=1u l=4u m=1 b=0
.ends
"""

# Four fingers of 10 um, two of them with drain and source swapped, and unequal areas on each side
EXTRACTED = """.subckt cascode out g x gnd
X0 out g x gnd sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X1 x g out gnd sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X2 out g x gnd sg13_hv_nmos ad=1p pd=2u as=3p ps=4u
+ w=10u l=0.45u pre_layout=0
X3 x g out gnd sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X4 g gnd gnd rppd w=1u l=4u
C0 out gnd 1.5e-15
.ends
"""


def merged_devices(text):
    return [line.split() for line in text.splitlines() if "sg13_hv_nmos" in line]


def test_fingers_become_the_schematic_instances():
    devices = merged_devices(merge_fingers.merged(SCHEMATIC, EXTRACTED))
    assert [words[0] for words in devices] == ["XM1_0", "XM1_1"]
    for words in devices:
        assert words[1:6] == ["out", "g", "x", "gnd", "sg13_hv_nmos"]
        params = dict(word.split("=") for word in words[6:])
        assert merge_fingers.value(params["w"]) == pytest.approx(20e-6)
        assert params["ng"] == "2"
        # The drain node out gathers ad of the plain fingers and as of the swapped ones: (1p + 7p) x 2 over 2 copies
        assert merge_fingers.value(params["ad"]) == pytest.approx(8e-12)
        assert merge_fingers.value(params["as"]) == pytest.approx(8e-12)
        assert merge_fingers.value(params["pd"]) == pytest.approx(10e-6)
        assert merge_fingers.value(params["ps"]) == pytest.approx(10e-6)


def test_other_lines_are_kept():
    text = merge_fingers.merged(SCHEMATIC, EXTRACTED)
    assert "C0 out gnd 1.5e-15" in text.splitlines()
    assert "X4 g gnd gnd rppd w=1u l=4u" in text.splitlines()
    assert text.index("XM1_0") < text.index("X4 g gnd")


def test_area_sides_follow_the_schematic_drain():
    # All four fingers with out as drain: ad sums the ad values only
    plain = EXTRACTED.replace("X1 x g out", "X1 out g x").replace("X3 x g out", "X3 out g x")
    params = dict(word.split("=") for word in merged_devices(merge_fingers.merged(SCHEMATIC, plain))[0][6:])
    assert merge_fingers.value(params["ad"]) == pytest.approx(6e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(10e-12)


@pytest.mark.parametrize("extracted", [
    EXTRACTED.replace("X3 x g out gnd sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0\n", ""),
    EXTRACTED.replace("X3 x g out gnd", "X3 x g rep gnd"),
    EXTRACTED.replace("w=10u l=0.45u pre_layout=0\nX3", "w=12u l=0.45u pre_layout=0\nX3"),
    EXTRACTED.replace("ad=5p pd=6u", "ad=p5 pd=6u", 1),
])
def test_unmatched_or_garbled_fingers_fail(extracted):
    # In order: a finger missing, a finger on a net the schematic lacks, a wider finger, a garbled number
    with pytest.raises(MeasureError):
        merge_fingers.merged(SCHEMATIC, extracted)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
