import pytest

from kusxo import cdl

CELL = """* two-device cell
.subckt pair A B VSS
XQ1 A B VSS VSS npn13G2 Nx=10 ; gain stage
XRF A B VSS rppd w=1u l=77u b=0
XC1 A VSS cap_cmim w=36u l=36u
XM1 A B VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XBA A VSS bank
.ends pair
"""


def test_kit_devices_get_their_letters():
    lines = cdl.convert(CELL).splitlines()
    assert "QXQ1 A B VSS VSS npn13G2 Nx=10 we=0.07u le=0.9u" in lines
    assert "RXRF A B VSS rppd w=1u l=77u b=0" in lines
    assert "CXC1 A VSS cap_cmim w=36u l=36u" in lines
    assert "MXM1 A B VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1" in lines
    assert "XBA A VSS bank" in lines


def test_continuation_fails():
    with pytest.raises(cdl.CdlError):
        cdl.convert("XM1 A B VSS VSS sg13_lv_nmos\n+ w=5u l=0.13u\n")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cdl.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.cdl")])
    assert "no such file" in str(stop.value)
