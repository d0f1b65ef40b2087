# Device values from the cell netlist

import os
from pathlib import Path

import pytest

from coarsemash.components import read_devices
from coarsemash.parameters import LoopParameters

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "loop_cells.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def header(tmp_path, temperature=27, res="res_typ", cap="cap_typ"):
    path = tmp_path / f"header_{temperature}.spice"
    path.write_text(f".lib {MODELS}/cornerRES.lib {res}\n"
                    f".lib {MODELS}/cornerCAP.lib {cap}\n"
                    f".temp {temperature}\n.param vdd=1.2\n")
    return path


def test_read_devices_finds_every_instance():
    print("parsing the loop cells")
    devices = read_devices(NETLIST)
    assert devices[("s1_filter", "RINP")][0] == "rppd"
    assert devices[("dac2", "CD2NB")][0] == "cap_cmim"
    assert devices[("s1_filter", "CIP")][2]["w"] == "18e-6"
    assert sum(1 for cell, _ in devices if cell == "cdac3") == 28


def test_values_at_typical(tmp_path):
    print("one ngspice run at typical, 27 C")
    mode0 = LoopParameters.from_netlist(NETLIST, header(tmp_path), 0, 1.2, workdir=tmp_path / "m0")
    mode1 = LoopParameters.from_netlist(NETLIST, header(tmp_path), 1, 1.2, workdir=tmp_path / "m1")

    # rppd at 260 ohm/sq and cap_cmim at 1.5 fF/um^2, within the heads and edges
    assert mode0.r_direct == pytest.approx(260 * 77, rel=0.05)
    assert mode0.c_int == pytest.approx(1.5e-3 * 18 * 18 * 1e-12, rel=0.05, abs=0)

    # second halves switched in for mode 1 only
    assert mode1.c_int == pytest.approx(2 * mode0.c_int, rel=1e-6, abs=0)
    assert mode1.c_dac2_unit == pytest.approx(2 * mode0.c_dac2_unit, rel=1e-6, abs=0)
    assert mode0.c_dac2_idle == pytest.approx(3 * mode0.c_dac2_unit, rel=1e-6, abs=0)
    assert mode1.c_dac3_idle == 0.0
    assert mode1.c_ff > 2.5 * mode0.c_ff


def test_trim_code_moves_r_ff(tmp_path):
    print("trim codes 0, 4 and 7")
    path = header(tmp_path)
    values = {code: LoopParameters.from_netlist(NETLIST, path, 0, 1.2, trim_code=code,
                                                workdir=tmp_path / f"t{code}")
              for code in (0, 4, 7)}
    branches = values[4].r_trim
    assert values[0].r_ff2_total == pytest.approx(values[0].r_ff2, rel=1e-9)
    assert values[7].r_ff2_total == pytest.approx(
        1 / (1 / values[7].r_ff2 + sum(1 / r for r in branches)), rel=1e-9)
    assert values[4].r_ff2_total == pytest.approx(1 / (1 / values[4].r_ff2 + 1 / branches[2]), rel=1e-9)
    assert values[0].r_ff2_total > values[4].r_ff2_total > values[7].r_ff2_total


def test_temperature_comes_in(tmp_path):
    print("rppd at 27 C and 85 C")
    cold = LoopParameters.from_netlist(NETLIST, header(tmp_path, 27), 0, 1.2, workdir=tmp_path / "a")
    hot = LoopParameters.from_netlist(NETLIST, header(tmp_path, 85), 0, 1.2, workdir=tmp_path / "b")
    ratio = hot.r_direct / cold.r_direct
    print(f"R(85 C) / R(27 C) = {ratio:.4f}")
    assert 1.002 < ratio < 1.03


def test_missing_device_raises(tmp_path):
    print("netlist without RLN must fail")
    broken = tmp_path / "broken.spice"
    broken.write_text("\n".join(line for line in NETLIST.read_text().splitlines()
                                if not line.startswith("XRLN")))
    with pytest.raises(KeyError):
        LoopParameters.from_netlist(broken, header(tmp_path), 0, 1.2, workdir=tmp_path / "c")


def test_wrong_kit_header_raises(tmp_path):
    print("header naming a kit that does not exist must fail")
    path = tmp_path / "nokit.spice"
    path.write_text(".lib /opt/pdk/nokit/models/cornerRES.lib res_typ\n.temp 27\n")
    with pytest.raises(RuntimeError):
        LoopParameters.from_netlist(NETLIST, path, 0, 1.2, workdir=tmp_path / "d")


def test_units_add_up(tmp_path):
    print("R_IN as four series segments and C_a as four parallel units")
    lines = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith("XRINP "):
            nodes = ["INP", "RINP_1", "RINP_2", "RINP_3", "VGP"]
            lines += [f"XRINP_{k + 1} {nodes[k]} {nodes[k + 1]} VSS rppd w=1e-6 l=19.25e-6 m=1 b=0"
                      for k in range(4)]
        elif line.startswith("XCAP "):
            lines += [f"XCAP_{k + 1} AXP VGP cap_cmim w=9e-6 l=9e-6 m=1" for k in range(4)]
        else:
            lines.append(line)
    split = tmp_path / "split.spice"
    split.write_text("\n".join(lines) + "\n")
    path = header(tmp_path)
    whole = LoopParameters.from_netlist(NETLIST, path, 1, 1.2, workdir=tmp_path / "whole")
    units = LoopParameters.from_netlist(split, path, 1, 1.2, workdir=tmp_path / "units")

    # three more heads in R_IN, and the second C_a half kept apart from the first
    assert units.r_direct == pytest.approx(whole.r_direct, rel=0.02)
    assert units.r_direct > whole.r_direct
    assert units.c_cross == pytest.approx(whole.c_cross, rel=0.01)


def test_missing_unit_name_raises(tmp_path):
    print("units under another name must fail")
    broken = tmp_path / "renamed.spice"
    broken.write_text(NETLIST.read_text().replace("XRLN ", "XRLNX_1 "))
    with pytest.raises(KeyError):
        LoopParameters.from_netlist(broken, header(tmp_path), 0, 1.2, workdir=tmp_path / "d")
