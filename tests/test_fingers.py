import pytest

from raslna28.fingers import merge_fingers

FLAT = """.subckt lna_core a b c vss
X1 vcc1 head1 vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X2 vcc head1 vcc1 vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 out on1 vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X4 vcc1 head2 vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X5 vcc1 head1 vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
C1 vcc1 vss 2f
.ends lna_core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_their_areas_on_the_right_ends():
    merged = devices(merge_fingers(FLAT))
    assert len(merged) == 4
    first = merged[0]
    assert first[:6] == ["X1", "vcc1", "head1", "vcc", "vcc", "sg13_hv_pmos"]
    values = dict(word.split("=") for word in first[6:])
    assert values["ng"] == "2" and values["l"] == "0.45u"
    assert float(values["w"]) == pytest.approx(20e-6)
    # X2 runs from vcc to vcc1, so its drain area lies on X1's source, vcc
    assert float(values["as"]) == pytest.approx(3.4e-12 + 1.9e-12)
    assert float(values["ad"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert float(values["ps"]) == pytest.approx(20.68e-6 + 10.38e-6)


def test_other_gate_length_or_net_stays_apart():
    names = [words[0] for words in devices(merge_fingers(FLAT))]
    assert names == ["X1", "X3", "X4", "X5"]
    assert "C1 vcc1 vss 2f" in merge_fingers(FLAT)


def test_schematic_devices_and_other_blocks_stay_as_written():
    text = (".subckt a d g s\nXM1 d g s s sg13_hv_nmos w={2u*k} l=1u ng=1\nXM2 d g s s sg13_hv_nmos w=1u l=1u\n.ends a\n"
            ".subckt b d g s\nXM2 d g s s sg13_hv_nmos w=1u l=1u\n.ends b\n")
    merged = merge_fingers(text)
    assert "XM1 d g s s sg13_hv_nmos w={2u*k} l=1u ng=1" in merged
    assert len(devices(merged.replace("XM", "X"))) == 3
