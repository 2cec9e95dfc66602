import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coupling  # noqa: E402


def netlist(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return str(path)


CARDS = """* core, extracted
.subckt core SUMP SUMN VSS
X0 SUMN xota_tie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw0 SUMP xota_tie 5e-16
Cw1 xota_tie SUMN 2e-16
Cw2 xa_tp xa_hld 0.1f
Cw3 xa_hld xa_tn
+ 0.25f
Cw4 SUMP OUTN 3e-17
Cw5 SUMN OUTP 1e-17
Cw6 SUMP VSS 1e-14
Cw7 VSS SUMP 2e-15
.ends
"""


def test_known_differences(tmp_path):
    caps = coupling.read_caps(netlist(tmp_path, CARDS))
    rows = {(row[0], row[2]): row for row in coupling.table(caps)}
    tie = rows[("SUMP", "xota_tie")]
    assert tie[4] == pytest.approx(0.5e-15) and tie[5] == pytest.approx(0.2e-15)
    assert tie[6] == pytest.approx(0.3e-15)
    hld = rows[("xa_tp", "xa_hld")]
    assert hld[6] == pytest.approx(-0.15e-15)
    # SUMP to OUTN is set against SUMN to OUTP
    cross = rows[("SUMP", "OUTN")]
    assert cross[3] == "OUTP" and cross[6] == pytest.approx(0.02e-15)
    assert ("SUMP", "VSS") not in rows


def test_largest_difference_first_in_either_order(tmp_path):
    for tie, tie_b in ((0.5, 0.1), (0.1, 0.5)):
        text = f"Cw0 SUMP xota_tie {tie}f\nCw1 SUMN xota_tie_b {tie_b}f\n"
        rows = coupling.table(coupling.read_caps(netlist(tmp_path, text)))
        worst = rows[0]
        if tie > tie_b:
            assert worst[2] == "xota_tie" and worst[6] == pytest.approx(0.5e-15)
        else:
            assert worst[2] == "xota_tie_b" and worst[6] == pytest.approx(-0.5e-15)
        assert abs(rows[1][6]) == pytest.approx(0.1e-15)


def test_parallel_cards_and_totals(tmp_path):
    caps = coupling.read_caps(netlist(tmp_path, CARDS))
    static = {(row[0], row[2]): row for row in coupling.table(caps, static=True)}
    assert static[("SUMP", "VSS")][4] == pytest.approx(12e-15)
    totals = {row[0]: row for row in coupling.totals(caps)}
    assert totals["SUMP"][2] == pytest.approx(12.53e-15)
    assert totals["SUMP"][3] == pytest.approx(0.21e-15)
    assert totals["xa_tp"][2] == pytest.approx(0.1e-15) and totals["xa_tp"][3] == pytest.approx(0.25e-15)


def test_fail_above(tmp_path):
    path = netlist(tmp_path, CARDS)
    assert coupling.main([path, "--fail-above", "0.5"]) == 0
    assert coupling.main([path, "--fail-above", "0.2"]) == 1


def test_missing_or_garbled_input_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2
    with pytest.raises(coupling.NetlistError):
        coupling.read_caps(netlist(tmp_path, "Cw0 SUMP xota_tie\n"))
    with pytest.raises(coupling.NetlistError):
        coupling.read_caps(netlist(tmp_path, "Cw0 SUMP xota_tie 0.5q\n"))
    with pytest.raises(coupling.NetlistError):
        coupling.read_caps(netlist(tmp_path, "* nothing here\nR0 a b 1k\n"))
