import pytest

from kusxo import merge

NETLIST = """.subckt bank P VSS G
X0 VSS G P VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 P G VSS VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 VSS G P VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X3 VSS G P VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.26u
X4 P G2 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u
X5 P VSS rppd l=8.8u w=0.5u b=0
C1 P VSS 1f
.ends bank
"""


def device(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    words = line.split()
    return words[1:6], dict(w.split("=") for w in words[6:])


def test_parallel_fingers_become_one_device():
    text, merged = merge.merge(NETLIST)
    assert merged == 2
    nodes, params = device(text, "X0")
    assert nodes == ["VSS", "G", "P", "VSS", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert float(params["w"].rstrip("u")) == pytest.approx(15)
    # X1 runs the other way, so its source area counts as drain here
    assert float(params["ad"]) == pytest.approx(1e-12 + 1e-12 + 1e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert float(params["ps"]) == pytest.approx(6e-6 + 8e-6 + 6e-6)
    assert params["pre_layout"] == "0"
    assert "X1 " not in text and "X2 " not in text


def test_other_lengths_gates_and_elements_stay():
    text, _ = merge.merge(NETLIST)
    assert device(text, "X3")[1]["ng"] == "1"
    assert device(text, "X4")[0][1] == "G2"
    assert "X5 P VSS rppd l=8.8u w=0.5u b=0" in text
    assert "C1 P VSS 1f" in text


def test_garbled_value_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 D G S B sg13_lv_nmos w=5q l=0.13u\n")
    with pytest.raises(merge.MergeError):
        merge.merge("X0 D G S B sg13_lv_nmos w=5u l=0.13u stray\n")
    with pytest.raises(merge.MergeError):
        merge.merge("X0 D G S B sg13_lv_nmos w=5u\n+ l=0.13u\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")])
    assert "no such file" in str(stop.value)
