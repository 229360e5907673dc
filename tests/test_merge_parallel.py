import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_with_the_same_nodes_and_sizes_become_one_device():
    text, gone = merge_parallel.merge(CASE)
    names = [words[0] for words in devices(text)]
    # X1 is X0 drawn the other way round, X3 is X2, X4 has another length
    assert gone == 2
    assert names == ["X0", "X2", "X4", "X5", "X0"]
    assert parameters(devices(text)[0])["m"] == "2"
    assert parameters(devices(text)[2])["m"] == "1"


def test_each_node_keeps_its_junction_area_and_perimeter():
    text, _ = merge_parallel.merge(CASE)
    tail = parameters(devices(text)[0])
    # X0 has its drain on tail, X1 its source, so X1's drain junction lies on the merged source, vdd
    assert float(tail["ad"]) * 2 == pytest.approx(0.19e-12 + 0.19e-12)
    assert float(tail["as"]) * 2 == pytest.approx(0.19e-12 + 0.34e-12)
    assert float(tail["ps"]) * 2 == pytest.approx(1.38e-6 + 2.68e-6)
    pair = parameters(devices(text)[1])
    assert float(pair["as"]) * 2 == pytest.approx(0.95e-12 + 1.7e-12)


def test_other_lines_stay_in_their_subcircuits():
    text, _ = merge_parallel.merge(CASE)
    lines = text.splitlines()
    assert "C0 out vss 1.5f" in lines
    assert lines.index("C0 out vss 1.5f") < lines.index(".ends")


def test_a_finger_already_multiplied_counts_as_many():
    text, gone = merge_parallel.merge(".subckt a d g s\nX0 d g s s sg13_lv_nmos w=1u l=1u m=3\n"
                                      "X1 d g s s sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert gone == 1
    assert parameters(devices(text)[0])["m"] == "4"


@pytest.mark.parametrize("text", [".subckt a d\nX0 d d d d sg13_lv_nmos w\n.ends\n",
                                  ".subckt a d\nX0 d d d d sg13_lv_nmos w=1u\n",
                                  ".ends\n"])
def test_a_netlist_it_cannot_read_fails(text):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(text)
