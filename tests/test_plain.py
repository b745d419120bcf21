import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import plain  # noqa: E402
from tools import rfmeas  # noqa: E402

NETLIST = """* The cells of bench hold
.subckt lna_core d g s
Xm1 d g s s sg13_lv_nmos w=1u l=0.13u ng=1
Xm2 d g s s sg13_lv_nmos w=1u l=0.13u ng=1
Xdummy vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt bias_mirror a b
Xm3 a a b b sg13_lv_pmos w=2u l=0.5u ng=1
.ends
"""


def test_nominal_die_merges_fingers_and_drops_dummies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = plain.die(header, netlist)
    assert "Xdummy" not in text
    assert "Xm2" not in text
    assert "Xm1 d g s s sg13_lv_nmos w=1u l=0.13u ng=1 m=2" in text
    assert "Xm3" in text


def test_sampled_die_keeps_every_finger(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = plain.die(header, netlist)
    assert "Xdummy" not in text
    assert "Xm1" in text and "Xm2" in text and "m=2" not in text


def test_sampled_die_merges_only_the_named_devices(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* The cells of bench hold
.subckt lna_core d env hold
Xs1 d xstage_g vss vss sg13_lv_nmos w=7u l=0.13u ng=1
Xs2 d xstage_g vss vss sg13_lv_nmos w=7u l=0.13u ng=1
Xb1 xbank_n4 xbank_g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xb2 xbank_n4 xbank_g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xc1 xcmp_a env xcmp_t vss sg13_lv_nmos w=4u l=0.13u ng=1
Xc2 xcmp_a env xcmp_t vss sg13_lv_nmos w=4u l=0.13u ng=1
Xd1 vdd xdet_gf env vss sg13_lv_nmos w=2u l=0.13u ng=1
Xd2 vdd xdet_gf env vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends
""")
    text = plain.die(header, netlist, ["xstage_", "xbank_"])
    assert "Xs1 d xstage_g vss vss sg13_lv_nmos w=7u l=0.13u ng=1 m=2" in text and "Xs2" not in text
    assert "Xb1 xbank_n4 xbank_g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2" in text and "Xb2" not in text
    assert all(name in text for name in ("Xc1", "Xc2", "Xd1", "Xd2"))
    assert text.count("m=2") == 2


def test_deck_takes_header_and_netlist_after_its_title():
    deck = 'Title line\n.include "$ROOT/blocks/osarel.sp"\n.include "$ROOT/blocks/bias_mirror.sp"\nV1 a 0 1\n.end\n'
    lines = plain.run_deck(deck, "/h/header.spice", "/r/die.spice").splitlines()
    assert lines[:3] == ["Title line", '.include "/h/header.spice"', '.include "/r/die.spice"']
    assert f'.include "{ROOT}/blocks/osarel.sp"' in lines
    assert not any("bias_mirror.sp" in line for line in lines)


def test_empty_deck_is_refused():
    with pytest.raises(rfmeas.MeasurementError):
        plain.run_deck("", "h", "n")


def test_figures_are_printed_lines_alone():
    log = ("Circuit: hold\n"
           "env_track           =  7.766800e-01 from=  1.100000e-07 to=  1.300820e-07\n"
           "tank_pk_v = 3.992600e-01\n"
           "hold_err_track_mv = -1.5432\n"
           "Total elapsed time (seconds) = 12.929\n"
           "x = .5\n")
    assert plain.figures(log) == [("tank_pk_v", "3.992600e-01"), ("hold_err_track_mv", "-1.5432"), ("x", ".5")]
