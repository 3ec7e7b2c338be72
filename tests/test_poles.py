"""Pole budget script on known nets, devices and runs."""

import importlib.util
import math
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "poles.py"
spec = importlib.util.spec_from_file_location("poles", SCRIPT)
poles = importlib.util.module_from_spec(spec)
spec.loader.exec_module(poles)

TOP = """\
* tiny top
.subckt tiny VDD VSS OUT
x1 VDD OUT VSS load
cw_out OUT VSS 20f
.ends tiny
"""

HARNESS = """\
* tiny harness
.include netlist/nowlan_quad.spice
.subckt harness vdd ens xd yd outp outn
cload outp 0 3p
xdut vdd 0 outp tiny
.ends harness
"""

# Stand-ins for kit devices: the nfet is 10 kohm from drain to source with 4 pF from gate to body,
# the resistor 1 kohm with 1 pF from each end to its body.
MODELS = """\
.subckt sky130_fd_pr__nfet_stand d g s b
rds d s 10k
cgb g b 4p
.ends
.subckt sky130_fd_pr__res_stand r0 r1 b
r1 r0 r1 1k
c0 r0 b 1p
c1 r1 b 1p
.ends
"""

# VDD - 10 kohm diode - OUT - 1 kohm - VSS, and the bias net M inside the cell
LOAD = """\
* load, extracted
.subckt load T B G
xm T B B G sky130_fd_pr__nfet_stand
xr B G G sky130_fd_pr__res_stand
xk T M G sky130_fd_pr__res_stand
xs M M M M sky130_fd_pr__nfet_stand
cw0 B G 0.5p
cw1 B B 1p
.ends load
"""

CONFIG = """\
[library]
cells = ["load"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "load"
extracted = "build/extracted/load.spice"
"""


def tiny_root(tmp_path):
    for folder in ("netlist", "benches", "signoff", "build/extracted", "build/xschem"):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / "netlist" / "nowlan_quad.spice").write_text(TOP)
    (tmp_path / "benches" / "harness.spice").write_text(HARNESS)
    (tmp_path / "build" / "extracted" / "load.spice").write_text(LOAD)
    (tmp_path / "signoff" / "tiny.toml").write_text(CONFIG)
    header = tmp_path / "header.spice"
    header.write_text(MODELS + ".param vdd=4\n")
    return header


def cells():
    return {"load": (LOAD, True)}


# numbers and poles

@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("20f", 20e-15), ("3.1e-13", 3.1e-13),
                                         ("1meg", 1e6), ("10k", 1e4), ("2pF", 2e-12), ("1m", 1e-3)])
def test_spice_number(text, value):
    assert poles.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p2", "1x2", "two"])
def test_spice_number_garbled(text):
    with pytest.raises(poles.PoleError):
        poles.spice_number(text)


def test_weak_pole_known_answer():
    # 1 uA on 1 pF with n U_T = 74 mV
    assert poles.weak_pole(1e-6, 1e-12) == pytest.approx(2.1508e6, rel=1e-3)
    assert poles.weak_pole(9.04e-6, 20.19e-12) == pytest.approx(963e3, rel=2e-3)


def test_rc_pole_and_root_sum_square():
    assert poles.rc_pole(90.6e3, 2.11e-12) == pytest.approx(832.6e3, rel=1e-3)
    assert poles.root_sum_square([1e6, 1e6]) == pytest.approx(707.1e3, rel=1e-3)
    assert poles.root_sum_square([3e5]) == pytest.approx(3e5)


@pytest.mark.parametrize("call", [lambda: poles.weak_pole(0, 1e-12), lambda: poles.weak_pole(1e-6, 0),
                                  lambda: poles.rc_pole(-1, 1e-12), lambda: poles.root_sum_square([])])
def test_poles_refuse_empty_inputs(call):
    with pytest.raises(poles.PoleError):
        call()


# netlists

def test_flatten_names_nets_like_the_harness():
    devices, capacitors = poles.flatten(TOP, HARNESS, cells())
    by_name = {device.name: device for device in devices}
    assert by_name["x1.xm"].nodes == ("vdd", "out", "out", "0")
    assert by_name["x1.xm"].roles == ("d", "g", "s", "b")
    assert by_name["x1.xk"].nodes == ("vdd", "x1.m", "0")
    assert by_name["x1.xr"].roles == ("r", "r", "b")
    assert by_name["x1.xm"].params == ""

    # extracted wiring, the top's estimate and the harness load on OUT; a capacitor on one net adds nothing
    assert poles.wiring(capacitors, "out") == pytest.approx((0.5e-12, 3.02e-12))


def test_flatten_keeps_parameter_text():
    line = "XF9 BY BY SY SY sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad='int((nf+1)/2) * W/nf * 0.29' m=20"
    name, nodes, model, params = poles.parse_device(line)
    assert (name, nodes, model) == ("XF9", ("BY", "BY", "SY", "SY"), "sky130_fd_pr__nfet_g5v0d10v5")
    assert params == "w=100 l=4 ad='int((nf+1)/2) * W/nf * 0.29' m=20"


def test_on_net_and_carriers():
    devices, _ = poles.flatten(TOP, HARNESS, cells())
    members = poles.on_net(devices, "out")
    assert [device.name for device in members] == ["x1.xm", "x1.xr"]
    assert [device.name for device in poles.on_net(devices, "x1.m")] == ["x1.xk"]
    diode, resistor = members
    assert poles.carries(diode, (("g", "out"), ("ds", "out"))) == 2
    assert poles.carries(resistor, (("g", "out"), ("ds", "out"))) is None
    assert poles.carries(resistor, (("r", "out"),)) == 0
    assert poles.inner_nets(devices) == {"x1": ("m",)}


def test_flatten_rejects_missing_or_foreign_cells():
    with pytest.raises(poles.PoleError):
        poles.flatten(TOP, HARNESS, {})
    with pytest.raises(poles.PoleError):
        poles.flatten(TOP, HARNESS, {"load": (LOAD.replace("sky130_fd_pr__res_stand", "divider"), True)})
    with pytest.raises(poles.PoleError):
        poles.flatten(TOP, HARNESS.replace("xdut", "* xdut"), cells())
    with pytest.raises(poles.PoleError):
        poles.flatten(TOP, HARNESS, {"load": (LOAD.replace("0.5p", "half"), True)})


def test_budget_refuses_unbalanced_currents():
    devices, capacitors = poles.flatten(TOP, HARNESS, cells())
    node = poles.Node("OUT", "load", "out", (("r", "out"),))
    replica = {"cap_0_0": 4e-12, "cap_0_1": 1e-12, "gac_0_1_0": 1e-3,
               "idc_0_0_1": 0, "idc_0_0_2": -3.6e-4, "idc_0_1_0": 3.6e-4}
    rows = poles.budget([node], devices, capacitors, {"v_out": 0.36}, replica)
    assert rows[0].resistance == pytest.approx(1e3)
    replica["idc_0_1_0"] = 1.8e-4
    with pytest.raises(poles.PoleError):
        poles.budget([node], devices, capacitors, {"v_out": 0.36}, replica)


def test_voltage_missing_from_the_operating_point():
    with pytest.raises(poles.PoleError):
        poles.voltage({"v_out": 1.0}, "x1.m")
    assert poles.voltage({}, "0") == 0


def test_signoff_corner_from_the_limits():
    corner = poles.signoff_corner("ss_hot")
    assert (corner.process, corner.vdd, corner.temp, corner.rc) == ("ss", 4.5, 125, "high")
    with pytest.raises(poles.PoleError):
        poles.signoff_corner("ss_warm")


def test_signoff_corner_header():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the corner header cannot be checked")
    header = poles.corner_header("ss_hot", corners={"ss_hot": poles.signoff_corner("ss_hot")})
    text = "\n".join(header)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert header[-2:] == [".temp 125", ".param vdd=4.5"]


def test_cell_netlists_missing_extraction(tmp_path):
    tiny_root(tmp_path)
    (tmp_path / "build" / "extracted" / "load.spice").unlink()
    with pytest.raises(poles.PoleError):
        poles.cell_netlists(tmp_path / "signoff" / "tiny.toml", tmp_path)


# whole runs on the stand-ins

def test_measure_known_answer(tmp_path):
    # OUT = 4 V * 1k / 11k; devices 4 pF (diode gate) + 1 pF (resistor end), wiring 0.5 pF, load 3.02 pF
    header = tiny_root(tmp_path)
    nodes = (poles.Node("OUT", "diode", "out", (("g", "out"), ("ds", "out"))),
             poles.Node("OUT", "resistor", "out", (("r", "out"),)))
    rows = poles.measure(tmp_path / "run", header, nodes, (), tmp_path, tmp_path / "signoff" / "tiny.toml")
    diode, resistor = rows
    current = 4 / 11e3
    assert diode.current == pytest.approx(current, rel=1e-4)
    assert diode.devices == pytest.approx(5e-12, rel=1e-4)
    assert diode.wiring == pytest.approx(0.5e-12, rel=1e-6)
    assert diode.other == pytest.approx(3.02e-12, rel=1e-6)
    assert diode.pole == pytest.approx(current / (2 * math.pi * 0.074 * 8.52e-12), rel=1e-3)
    assert diode.conductance == pytest.approx(1e-4, rel=1e-3)
    assert resistor.resistance == pytest.approx(1e3, rel=1e-4)
    assert resistor.pole == pytest.approx(1 / (2 * math.pi * 1e3 * 8.52e-12), rel=1e-3)
    assert "| OUT, resistor | 363.64 uA in R_L = 1.0 kohm |" in poles.table(rows)


def test_measure_fails_on_a_net_without_devices(tmp_path):
    header = tiny_root(tmp_path)
    nodes = (poles.Node("NONE", "nothing", "nowhere", (("r", "nowhere"),)),)
    with pytest.raises(poles.PoleError):
        poles.measure(tmp_path / "run", header, nodes, (), tmp_path, tmp_path / "signoff" / "tiny.toml")


def test_main_fails_on_a_missing_header(tmp_path, capsys):
    assert poles.main(["--out", str(tmp_path / "run"), "--header", str(tmp_path / "none.spice")]) == 1
    assert "FAILED" in capsys.readouterr().err
