"""Measurement sections of the stability and core_gain decks, run by ngspice on small linear stand-ins."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


def control_section(deck):
    text = (ROOT / "benches" / deck).read_text()
    start = text.index("\n.control") + 1
    return text[start:]


def run(tmp_path, netlist, deck):
    assert shutil.which("ngspice"), "ngspice is needed for these tests"
    path = tmp_path / "toy.sp"
    path.write_text(netlist + control_section(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          check=False)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout


# ---------------------------------------------------------------------------
# stability: differential, nulling and common-mode loops of a gm-C stand-in

STABILITY_TOY = """toy loops for the stability deck
.param vdd=1.8 vcm=0.9 gm={gm} rout=10meg co=2p p2={p2} cf=0.4p csa={csa} csb={csb}
.param gn={gn} rsw=1.5k csp=0.6p gc=1m ks=0.5 rcs=10k cg=0.2p c0=0.8 ioff=50n
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vcm}}
{controls}

* probes and DC levels, named as in the deck
vdp outp oap dc 0 ac 0
vdn outn oan dc 0 ac 0 180
idp 0 outp dc 0 ac 0
idn 0 outn dc 0 ac 0 180
vcp cmg cmd dc 0 ac 0
icp 0 cmg dc 0 ac 0
vpinp pinp 0 {{vcm}}
vpinn pinn 0 {{vcm}}
lpinp pinp outp 1e15
lpinn pinn outn 1e15
vsetp setp 0 {{vcm}}
vsetn setn 0 {{vcm}}
lsump setp sump 1e15
lsumn setn sumn 1e15
vstorep storep 0 {{vcm}}
vstoren storen 0 {{vcm}}
lsp storep sp 1e15
lsn storen sn 1e15
vsink sink 0 0.8
lsink sink cmg 1e15

* OTA: main pair with a second pole, nulling pair, sinks, and a current offset on one side
exd xd 0 vol='v(sumn)-v(sump)'
rxd xd xdf 1k
cxd xdf 0 {{1/(6.283185307*1k*p2)}}
bop 0 oap i='gm/2*v(xdf) - gn/2*(v(sp)-v(sn)) - gc*(v(cmg)-c0) + ioff'
bon 0 oan i='-gm/2*v(xdf) + gn/2*(v(sp)-v(sn)) - gc*(v(cmg)-c0)'
rop oap vcm {{rout}}
ron oan vcm {{rout}}
cop oap 0 {{co}}
con oan 0 {{co}}

* CMFB sense
ecs cms 0 vol='ks*((v(oap)+v(oan))/2 - {{vcm}})'
rcs cms cmd {{rcs}}
ccg cmg 0 {{cg}}

* arrays: A holds with P1 and A_HOLD1, B with P2 and B_HOLD2; 1 Ohm switches
bfap outp fap i='v(p1)*v(a_hold1)/(vdd*vdd)*(v(outp)-v(fap))'
bsap sap sump i='v(p1)*v(a_hold1)/(vdd*vdd)*(v(sap)-v(sump))'
cfap fap sap {{cf}}
csap sap 0 {{csa}}
bfan outn fan i='v(p1)*v(a_hold1)/(vdd*vdd)*(v(outn)-v(fan))'
bsan san sumn i='v(p1)*v(a_hold1)/(vdd*vdd)*(v(san)-v(sumn))'
cfan fan san {{cf}}
csan san 0 {{csa}}
bfbp outp fbp i='v(p2)*v(b_hold2)/(vdd*vdd)*(v(outp)-v(fbp))'
bsbp sbp sump i='v(p2)*v(b_hold2)/(vdd*vdd)*(v(sbp)-v(sump))'
cfbp fbp sbp {{cf}}
csbp sbp 0 {{csb}}
bfbn outn fbn i='v(p2)*v(b_hold2)/(vdd*vdd)*(v(outn)-v(fbn))'
bsbn sbn sumn i='v(p2)*v(b_hold2)/(vdd*vdd)*(v(sbn)-v(sumn))'
cfbn fbn sbn {{cf}}
csbn sbn 0 {{csb}}
rfap fap vcm 1e12
rsap sap vcm 1e12
rfan fan vcm 1e12
rsan san vcm 1e12
rfbp fbp vcm 1e12
rsbp sbp vcm 1e12
rfbn fbn vcm 1e12
rsbn sbn vcm 1e12

* auto-zero: inputs tied to VCM, storage switches closed
btp sump 0 i='v(az2)/vdd*(v(sump)-{{vcm}})/1k'
btn sumn 0 i='v(az2)/vdd*(v(sumn)-{{vcm}})/1k'
bzp outp sp i='v(az2)/vdd*(v(outp)-v(sp))/rsw'
bzn outn sn i='v(az2)/vdd*(v(outn)-v(sn))/rsw'
csp sp 0 {{csp}}
csn sn 0 {{csp}}

"""

CONTROLS = ["p1", "p1e", "p2", "p2e", "az1", "az2", "a_samp1", "a_samp2", "a_hold1", "a_insel", "b_samp1",
            "b_hold2", "b_rst1", "b_rst2"]


def stability_netlist(gm=1e-3, p2=40e6, csa=0.4e-12, csb=0.8e-12, gn=1e-4):
    sources = "\n".join(f"v{name.replace('_', '')} {name} 0 0" for name in CONTROLS)
    return STABILITY_TOY.format(gm=gm, p2=p2, csa=csa, csb=csb, gn=gn, controls=sources)


def margin(frequency, loop):
    """Phase margin and unity-gain frequency at the last downward crossing of |T| = 1."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    x0, x1 = math.log10(frequency[index]), math.log10(frequency[index + 1])
    y0, y1 = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    unity = 10 ** x
    return 180 + np.interp(x, np.log10(frequency[index:index + 2]), phase[index:index + 2]), unity


def expected_stability(gm=1e-3, p2=40e6, csa=0.4e-12, csb=0.8e-12, gn=1e-4):
    frequency = np.logspace(2, math.log10(2e9), 20001)
    s = 2j * math.pi * frequency
    rout, co, cf, rsw, csp, gc, ks, rcs, cg = 10e6, 2e-12, 0.4e-12, 1.5e3, 0.6e-12, 1e-3, 0.5, 10e3, 0.2e-12
    pole = 1 / (1 + s / (2 * math.pi * p2))
    result = {}
    for name, cs in (("hold_a", csa), ("hold_b", csb)):
        impedance = 1 / (1 / rout + s * co + s * cf * cs / (cf + cs))
        result[name] = margin(frequency, gm * impedance * pole * cf / (cf + cs))
        result["cm_" + name] = margin(frequency, gc * impedance * ks / (1 + s * rcs * cg))
        # the voltage probe leaves only the OTA's own load on its outputs
        result["a0_" + name] = 20 * math.log10(abs(gm * rout / (1 + 2j * math.pi * 1e3 * rout * co) / (1 + 1j * 1e3 / p2)))
    impedance = 1 / (1 / rout + s * co + 1 / (rsw + 1 / (s * csp)))
    result["az"] = margin(frequency, gn * impedance / (1 + s * rsw * csp))
    result["cm_az"] = margin(frequency, gc * impedance * ks / (1 + s * rcs * cg))
    return result


def check_loops(figures, expected):
    for loop in ("hold_a", "hold_b", "az", "cm_hold_a", "cm_hold_b", "cm_az"):
        pm, unity = expected[loop]
        assert figures[f"pm_{loop}_deg"] == pytest.approx(pm, abs=0.3), loop
        assert figures[f"ugf_{loop}_mhz"] == pytest.approx(unity / 1e6, rel=0.01), loop
    for loop in ("hold_a", "hold_b"):
        assert figures[f"a0_{loop}_db"] == pytest.approx(expected["a0_" + loop], abs=0.05), loop


def test_stability_margins_and_worst_loop(tmp_path):
    figures, log = run(tmp_path, stability_netlist(), "stability.sp")
    expected = expected_stability()
    check_loops(figures, expected)
    assert expected["hold_a"][0] < expected["hold_b"][0] < expected["az"][0]
    assert figures["pm_diff_deg"] == pytest.approx(expected["hold_a"][0], abs=0.3)
    worst_cm = min(expected[loop][0] for loop in ("cm_hold_a", "cm_hold_b", "cm_az"))
    assert figures["pm_cm_deg"] == pytest.approx(worst_cm, abs=0.3)
    assert "error:" not in log


def test_stability_worst_loop_other_order(tmp_path):
    figures, _ = run(tmp_path, stability_netlist(csa=0.8e-12, csb=0.4e-12), "stability.sp")
    expected = expected_stability(csa=0.8e-12, csb=0.4e-12)
    check_loops(figures, expected)
    assert expected["hold_b"][0] < expected["hold_a"][0]
    assert figures["pm_diff_deg"] == pytest.approx(expected["hold_b"][0], abs=0.3)


def test_stability_nulling_loop_is_the_worst(tmp_path):
    figures, _ = run(tmp_path, stability_netlist(p2=400e6, gn=1.5e-3), "stability.sp")
    expected = expected_stability(p2=400e6, gn=1.5e-3)
    assert expected["az"][0] < min(expected["hold_a"][0], expected["hold_b"][0])
    assert figures["pm_diff_deg"] == pytest.approx(expected["az"][0], abs=0.3)


def test_stability_withholds_a_loop_without_crossing(tmp_path):
    figures, log = run(tmp_path, stability_netlist(gn=1e-9), "stability.sp")
    assert "error: the az loop has no single clean unity-gain crossing" in log
    assert "pm_diff_deg" not in figures and "pm_cm_deg" not in figures


def test_stability_withholds_a_swapped_sign(tmp_path):
    figures, log = run(tmp_path, stability_netlist(gm=-1e-3), "stability.sp")
    assert "error: the hold_a loop has no single clean unity-gain crossing" in log
    assert "pm_diff_deg" not in figures


def instances(path):
    """{instance: (nodes, subcircuit)} of the X lines in a SPICE file, continuations joined, in lower case."""
    text = re.sub(r"\n\+", " ", path.read_text().lower())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            found[fields[0]] = (fields[1:-1], fields[-1])
    return found


def test_stability_blocks_are_wired_as_in_the_core():
    core = instances(ROOT / "circuits" / "core.sp")
    bench = instances(ROOT / "benches" / "stability.sp")
    breaks = {"oap": "outp", "oan": "outn", "cmd": "cmg"}
    joined = {}
    for name in ("xota", "xa", "xb"):
        inside, model = core[name]
        nodes, used = bench[name]
        assert used == model and len(nodes) == len(inside), name
        for net, node in zip(inside, nodes):
            node = breaks.get(node, node)
            assert joined.setdefault(net, node) == node, f"{name}: {net} on {node} and {joined[net]}"

    # the loops open at the OTA's own outputs and CMFB drive, and nowhere else
    ota = bench["xota"][0]
    assert ota[2:4] == ["oap", "oan"] and ota[4:6] == ["outp", "outn"]
    assert ota[20:22] == ["cmd", "cmg"]
    assert all(node not in breaks for name in ("xa", "xb") for node in bench[name][0])


# ---------------------------------------------------------------------------
# core_gain: a transconductor whose gain moves with speed and output level

GAIN_TOY = """toy transconductor for the core_gain deck
.param vdd=1.8 vcm=0.9 gmf={gmf} gms={gms} rout=20meg slope={slope} gc=1m c0=0.8 ioff=20n
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vcm}}
vfast fast 0 0
vdrp drvp 0 dc 0 ac 0.5
vdrn drvn 0 dc 0 ac 0.5 180
cdrp drvp sump 1
cdrn drvn sumn 1
vpinp pinp 0 {{vcm}}
vpinn pinn 0 {{vcm}}
lpinp pinp outp 1e15
lpinn pinn outn 1e15
vsetp setp 0 {{vcm}}
vsetn setn 0 {{vcm}}
lsump setp sump 1e15
lsumn setn sumn 1e15
vsink sink 0 0.8
lsink sink cmg 1e15
ccmg cmg 0 0.1p

* The gain follows the output level through the pin sources, which are still at AC, because a gain read from
* the outputs themselves would add an output conductance to the small-signal model.
bop 0 outp i='(gms + (gmf-gms)*v(fast)/vdd)*(1 + slope*v(pinp,pinn))/2*v(sumn,sump) - gc*(v(cmg)-c0) + ioff'
bon 0 outn i='-(gms + (gmf-gms)*v(fast)/vdd)*(1 + slope*v(pinp,pinn))/2*v(sumn,sump) - gc*(v(cmg)-c0)'
rop outp vcm {{rout}}
ron outn vcm {{rout}}
cop outp 0 1p
con outn 0 1p

* CMFB sense onto the sinks' gate, which closes the common-mode loop at AC
csensep outp cmg 0.1p
csensen outn cmg 0.1p
cfp outp sump 0.4p
cfn outn sumn 0.4p
csp sump 0 0.4p
csn sumn 0 0.4p

"""


def gain_db(gm, slope, level, rout=20e6):
    return 20 * math.log10(gm * rout * (1 + slope * level))


def test_core_gain_each_case_and_lowest(tmp_path):
    figures, log = run(tmp_path, GAIN_TOY.format(gmf=1e-3, gms=0.25e-3, slope=0.2), "core_gain.sp")
    assert figures["a0_fast_hi_db"] == pytest.approx(gain_db(1e-3, 0.2, 0.6), abs=0.02)
    assert figures["a0_fast_lo_db"] == pytest.approx(gain_db(1e-3, 0.2, -0.6), abs=0.02)
    assert figures["a0_slow_hi_db"] == pytest.approx(gain_db(0.25e-3, 0.2, 0.6), abs=0.02)
    assert figures["a0_slow_lo_db"] == pytest.approx(gain_db(0.25e-3, 0.2, -0.6), abs=0.02)
    assert figures["out_fast_hi_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["out_slow_lo_v"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["a0_min_db"] == pytest.approx(gain_db(0.25e-3, 0.2, -0.6), abs=0.02)
    assert "error:" not in log


def test_core_gain_lowest_in_the_other_order(tmp_path):
    figures, _ = run(tmp_path, GAIN_TOY.format(gmf=0.25e-3, gms=1e-3, slope=-0.2), "core_gain.sp")
    assert figures["a0_min_db"] == pytest.approx(gain_db(0.25e-3, -0.2, 0.6), abs=0.02)
    assert figures["a0_fast_hi_db"] == figures["a0_min_db"]


def test_core_gain_withholds_a_case_without_operating_point(tmp_path):
    figures, log = run(tmp_path, GAIN_TOY.format(gmf=1e-3, gms=0, slope=0.2), "core_gain.sp")
    assert "error" in log.lower()
    assert "a0_min_db" not in figures
