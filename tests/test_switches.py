import pytest

from measure import switches

NETLIST = """
.subckt sh_network vss vinp xm out p1 vdda
xsinp bs p1 vinp vss sg13_lv_nmos w=2u l=0.13u
xsxm bh p1 xm vss sg13_lv_nmos w=0.5u l=0.13u
xinvn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u
xamp vdda vss xp xm out vbp vcp vcn ota_sh
.ends
.subckt mdac_network vss in out vdda
xsfo bf pa out vss sg13_lv_nmos w=2u l=0.2u
+ ng=1
.ends
.subckt ladder vrefh vrefl en vss
xm1 bottom en vrefl vss sg13_lv_nmos w=40u l=0.13u
.ends
"""


def test_switches_are_found_and_supply_devices_skipped():
    found = switches.switches(NETLIST)
    names = [(cell, name) for cell, name, *_ in found]
    assert names == [("sh_network", "xsinp"), ("sh_network", "xsxm"), ("mdac_network", "xsfo"), ("ladder", "xm1")]
    assert found[2][4:] == ("2u", "0.2u")


def test_levels_take_the_higher_side_in_either_order():
    assert switches.level("bs", "vinp") == pytest.approx(0.333)
    assert switches.level("bf", "xm") == switches.level("xm", "bf") == pytest.approx(switches.TOP)
    assert switches.level("bottom", "vrefl") == pytest.approx(0.30)


def test_missing_cell_fails():
    with pytest.raises(switches.SwitchError):
        switches.switches(NETLIST.replace("ladder", "other"))
