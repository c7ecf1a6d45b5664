import pytest

from blquad import pdk
from blquad.netlist import Mos


def test_corner_names_round_trip():
    for c in pdk.FULL_CORNERS + [pdk.Corner("tt", 27, mismatch=True)]:
        assert pdk.corner(c.name) == c


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(pdk.PdkError, match="unknown process corner 'tx'"):
        pdk.corner("tx_27C")
    with pytest.raises(pdk.PdkError, match="cannot read corner name"):
        pdk.corner("tt_hot")
    with pytest.raises(pdk.PdkError, match="outside the models' range"):
        pdk.Corner("tt", 300)


def test_missing_kit_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
        pdk.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="ihp-sg13g2 not found"):
        pdk.ngspice_models()


def test_corner_spice_uses_the_kit_libraries():
    text = pdk.Corner("ss", -40, mismatch=True).spice()
    assert ".lib cornerMOShv.lib mos_ss_mismatch" in text and ".temp -40" in text


@pytest.mark.parametrize("w,l,ng,msg", [(1e-6, 0.2e-6, 1, "L=0.2"), (0.1e-6, 0.45e-6, 1, "W/finger=0.1"),
                                        (40e-6, 0.45e-6, 2, "W/finger=20"), (1e-6, 20e-6, 1, "L=20")])
def test_unphysical_size_is_rejected(w, l, ng, msg):
    with pytest.raises(pdk.PdkError, match=msg):
        Mos("M1", "d", "g", "s", "b", pdk.NMOS, w, l, ng)
