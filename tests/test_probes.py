from kusxo import probes

CASES = "tests/cases/probes"


def test_drawn_core_nodes_are_flat():
    found = {name: nodes for name, _, nodes in probes.devices(CASES, drawn=["kusxo_core"])}
    assert found["xdut.xcore.xq1"] == ["xo", "xi", "0", "0"]
    assert found["xdut.xcore.xba_xm1"] == ["xdut.xcore.xba_p0", "xdut.xcore.xba_g0", "0", "0"]
    assert found["xdut.xbuf.xm2"] == ["xdut.xbuf.out", "xo", "xdut.xbuf.tail", "0"]


def test_schematic_nodes_keep_their_hierarchy():
    found = {name: nodes for name, _, nodes in probes.devices(CASES, drawn=[])}
    assert found["xdut.xcore.xba.xm1"] == ["xdut.xcore.xba.p0", "xdut.xcore.xba.g0", "0", "0"]


def test_pairs_written(tmp_path):
    npn, lv = probes.write(CASES, tmp_path)
    assert npn == 1
    assert "v(xo) 0" in (tmp_path / "npn_pairs.txt").read_text()
    assert "v(xdut.xcore.xba_p0) v(xdut.xcore.xba_g0)" in (tmp_path / "lv_pairs.txt").read_text()
