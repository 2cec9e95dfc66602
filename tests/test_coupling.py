import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coupling  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "coupling_known.spice")

# fF, from the cards of the known netlist
KNOWN = {"sum_cross_ff": 0.30, "sum_cross_p_ff": 0.30, "sum_cross_n_ff": 0.25,
         "store_out_ff": 0.70, "store_out_p_ff": 0.55, "store_out_n_ff": 0.70,
         "sum_total_ff": 3.70, "sum_total_p_ff": 2.70, "sum_total_n_ff": 3.70}


def known_text():
    with open(CASE) as handle:
        return handle.read()


def run(tmp_path, capsys, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    code = coupling.main([str(path)])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def test_known_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", CASE)
    assert coupling.main([]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(KNOWN, abs=1e-4)


def test_sides_exchanged(tmp_path, capsys):
    swapped = re.sub(r"\b(SUM|OUT|S)([PN])\b", lambda match: match[1] + {"P": "N", "N": "P"}[match[2]], known_text())
    code, values = run(tmp_path, capsys, swapped)
    assert code == 0
    for name in ("sum_cross", "store_out", "sum_total"):
        assert values[name + "_ff"] == pytest.approx(KNOWN[name + "_ff"], abs=1e-4)
        assert values[name + "_p_ff"] == pytest.approx(KNOWN[name + "_n_ff"], abs=1e-4)
        assert values[name + "_n_ff"] == pytest.approx(KNOWN[name + "_p_ff"], abs=1e-4)


def test_node_on_a_device_only(tmp_path, capsys):
    uncoupled = re.sub(r"(?m)^Cw[78] .*\n", "", known_text())
    code, values = run(tmp_path, capsys, uncoupled)
    assert code == 0
    assert values["store_out_n_ff"] == 0.0 and values["store_out_ff"] == pytest.approx(0.55, abs=1e-4)

    code, values = run(tmp_path, capsys, re.sub(r"(?m)^(X1|Cw13) .*\n", "", uncoupled))
    assert code == 2 and not values


@pytest.mark.parametrize("card", ["Cw15 SUMP xota_tie\n", "Cw15 SUMP xota_tie 0.5q\n", "Cw15 SUMP xota_tie .f\n",
                                  "Cw15 SUMP xota_tie VSS 0.5f\n", "Cw15 SUMP xota_tie 0.5f m=2\n"])
def test_garbled_card_fails(tmp_path, capsys, card):
    code, values = run(tmp_path, capsys, known_text().replace(".ends", card + ".ends"))
    assert code == 2 and not values


def test_no_cards_or_no_file_fails(tmp_path, capsys):
    code, values = run(tmp_path, capsys, re.sub(r"(?m)^C.*\n(\+.*\n)?", "", known_text()))
    assert code == 2 and not values
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2


def test_listing_puts_the_largest_difference_first():
    caps, _ = coupling.read_netlist(CASE)
    worst = coupling.table(caps)[0]
    assert worst[:4] == ("SUMP", "SUMN", "OUTN", "OUTP")
    assert worst[4] == pytest.approx(0.50e-15) and worst[5] == pytest.approx(0.10e-15)
    assert worst[6] == pytest.approx(0.40e-15)
