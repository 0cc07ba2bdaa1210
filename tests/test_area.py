# ==============================================================================
# test_area.py : known answers of the analog area estimate
# ==============================================================================

import pathlib

import pytest

from kabloc import area

ROOT = pathlib.Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Hand-counted hierarchy of tests/cases/area_core.sp
# ------------------------------------------------------------------------------

# cell, one placed copy
#   Mn   (2 + 2) x 0.027 um by (1 + 1) x 0.054 um              = 0.011664 um2
#   Np   (4 + 2) x 0.027 um by (3 + 1) x (0.054 + 0.020) um    = 0.047952 um2
#   Cw_y wire load                                              = 0
# load
#   C1   4000 fF at 2 fF/um2                                    = 2000 um2
#   R1   50 kOhm at 500 Ohm/sq, 100 + 2 squares of 0.1 by 0.2 um = 2.04 um2
#   Mcap 4 x (1 + 2) x 0.027 um by 2 x 0.054 um                = 0.034992 um2
# core holds cell three times (Xsecond has m=2), load once and a wire load

CELL = 0.011664 + 0.047952


def test_core_area_by_kind_and_part(cases):
    found = area.analog_area(cases, "core")
    assert found["kinds"]["transistors"] == pytest.approx(3 * CELL + 0.034992, rel=1e-9)
    assert found["kinds"]["capacitors"] == pytest.approx(2000.0, rel=1e-9)
    assert found["kinds"]["resistors"] == pytest.approx(2.04, rel=1e-9)
    assert found["total"] == pytest.approx(3 * CELL + 0.034992 + 2002.04, rel=1e-9)
    assert sorted(found["parts"]) == ["first", "load", "second"]
    assert found["parts"]["first"] == pytest.approx(CELL, rel=1e-9)
    assert found["parts"]["second"] == pytest.approx(2 * CELL, rel=1e-9)
    assert found["parts"]["load"] == pytest.approx(2002.074992, rel=1e-9)


def test_lower_block_alone(cases):
    found = area.analog_area(cases, "cell")
    assert found["total"] == pytest.approx(CELL, rel=1e-9)
    assert found["parts"] == {"cell": pytest.approx(CELL, rel=1e-9)}


def test_wire_load_alone_has_no_area():
    text = ".subckt wires a vss\nCw_a a vss {1f*cap_scale*wire_scale}\n.ends wires\n"
    assert area.core_area(text, "wires") == {"total": 0.0, "parts": {},
                                              "kinds": dict.fromkeys(area.KINDS, 0.0)}


# ------------------------------------------------------------------------------
# Lines that cannot be read
# ------------------------------------------------------------------------------

BAD_LINES = [
    "Mbad y a vss vss nmos_lvt l=20n",                  # no fin count
    "Mbad y a vss vss nmos_lvt l=20n nfin=2 w=100n",    # planar width
    "Mbad y a vss vss nmos_lvt l=20n nfin=1.5",         # fraction of a fin
    "Mbad y a vss vss nmos_lvt l=14n nfin=2",           # gate below the pitch's
    "Mbad y a vss vss l=20n nfin=2",                    # no model
    "Mbad y a vss vss nmos_lvt l=20n nfin=2 extra",     # word after the parameters
    "Cbad a vss 1p 2p",                                 # two values
    "Cbad a vss {1p*mystery}",                          # unknown parameter
    "Rbad a vss {-5k*res_scale}",                       # negative value
    "Vbad a vss 0.7",                                   # no area rule
    "Xbad a vss missing",                               # no such subcircuit
    "Xbad a vss leaf scale=2",                          # parameter other than m
    "Xbad a vss top",                                   # top inside itself
    ".param size=2",                                    # statement inside a subcircuit
]


@pytest.mark.parametrize("line", BAD_LINES)
def test_unreadable_line_raises(line):
    text = (".subckt leaf a vss\nR1 a vss 1k\n.ends leaf\n"
            ".subckt top a vss\nXok a vss leaf\n%s\n.ends top\n" % line)
    with pytest.raises(ValueError):
        area.core_area(text, "top")


def test_missing_top_raises(cases):
    with pytest.raises(ValueError):
        area.analog_area(cases, "pll_core")


def test_folder_without_netlists_raises(tmp_path):
    with pytest.raises(ValueError):
        area.analog_area(tmp_path)


# ------------------------------------------------------------------------------
# Project netlists
# ------------------------------------------------------------------------------

def test_pll_core_is_read_whole():
    found = area.analog_area(ROOT / "analog", "pll_core")
    assert set(found["parts"]) == {"pfd", "pump", "filter", "bias", "ring", "buffer", "ilfd",
                                   "convert", "div2", "select", "div8", "div8chk"}
    assert sum(found["parts"].values()) == pytest.approx(found["total"], rel=1e-12)
    assert sum(found["kinds"].values()) == pytest.approx(found["total"], rel=1e-12)
    assert found["parts"]["div8"] == found["parts"]["div8chk"]
    assert all(value > 0 for value in found["parts"].values())
