"""The model section written out by runners.ngspice.lib_include gives the same device currents as the
kit's `.lib` line it replaces (and a missing section is an error, not an empty model set)."""
import pytest

from blockade import pdk
from blockade.runners import build_dir
from blockade.runners.ngspice import lib_include, lib_line, run_deck

DECK = """* nfet, pfet, xhigh_po, pw2nd at one bias
{lib}
XN dn g 0 0 {nfet} w=2 l=0.5 nf=1
XP dp 0 vp vp {pfet} w=2 l=0.5 nf=1
XR r 0 0 {res}_0p69 l=2
XD 0 k {diode} area=10 perim=14
VG g 0 1.5
VN dn 0 1
VP vp 0 2
VDP dp 0 0
VR r 0 1
VK k 0 -0.6
.control
setseed 7
mc_source
op
let in = -i(vn)
let ip = -i(vdp)
let ir = -i(vr)
let id = -i(vk)
print in ip ir id
.endc
.end
"""


@pytest.mark.tools
@pytest.mark.parametrize("section", ["ss", "tt_mm"])
def test_written_out_section_matches_the_lib_line(section):
    run = build_dir() / "test_model_lib" / section
    fmt = dict(nfet=pdk.NFET_5V, pfet=pdk.PFET_5V, res=pdk.RES_XHIGH_PO, diode=pdk.DIODE_PW2ND_5V)
    a = run_deck(DECK.format(lib=lib_include(section), **fmt), run, "include", expect=["in", "ip", "ir", "id"])
    b = run_deck(DECK.format(lib=lib_line(section), **fmt), run, "lib", expect=["in", "ip", "ir", "id"])
    for name in ("in", "ip", "ir", "id"):
        assert a[name] != 0 and a[name] == pytest.approx(b[name], rel=1e-9), name


def test_unknown_section_is_an_error():
    with pytest.raises(pdk.PdkError, match="not found"):
        lib_include("no_such_corner")
