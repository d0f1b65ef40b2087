# Mode-switch capacitors of the stability bench

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "stability.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("stability_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(units, switch_drain="CASP"):
    lines = [".subckt s1_filter VDD VSS INP INN VGP VGN V1P V1N VSP VSN TRIM0 TRIM1 TRIM2 MODE"]
    lines += [f"XCAP2_{k} APP CASP cap_cmim w=5.21e-6 l=5.21e-6 m=1" for k in range(1, units + 1)]
    lines.append("XCIP2_1 V1N CISP cap_cmim w=5.21e-6 l=5.21e-6 m=1")
    for name in ("MSAP", "MSAN", "MSIP", "MSIN", "MSFP", "MSFN"):
        drain = switch_drain if name == "MSAP" else "CISP"
        lines.append(f"X{name} {drain} MODE VGP VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1")
    lines += [".ends", ".subckt ota VDD VSS INP INN OUTP OUTN SENP SENN VCMO IBIAS MODE"]
    for side in (1, 2):
        lines += [f"XMW{side} W{side} MODE X{side} VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1",
                  f"XCM{side} Z{side} W{side} cap_cmim w=10.6e-6 l=10.6e-6 m=1"]
    lines += [".ends", ".subckt gm2 VSS MODE A",
              "XMWP B MODE A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "XMWN B MODE A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "XC2P2_1 B VSS cap_cmim w=5e-6 l=5e-6 m=1", ".ends"]
    return "\n".join(lines) + "\n"


def test_every_unit_on_the_drain_counts():
    print("C_a second half as twelve units")
    bench = load_bench()
    pairs = {name: capacitor for name, _, capacitor in bench.switch_capacitors(netlist(12))}
    assert pairs["xcore.xfilter.MSAP"].count("[capacitance]") == 12
    assert "xcap2_12" in pairs["xcore.xfilter.MSAP"]
    assert pairs["xcore.xfilter.MSIP"].count("[capacitance]") == 1
    assert pairs["xcore.xota.MW1"] == "@c.xcore.xota.xcm1.c1[capacitance]"


def test_switch_without_capacitor_fails():
    print("switch drain with no cap_cmim must fail")
    bench = load_bench()
    with pytest.raises(RuntimeError):
        bench.switch_capacitors(netlist(3, switch_drain="NOWHERE"))


def drawn_core(switch_fingers):
    """The leaf netlist above with an extracted s1_core holding the switch as fingers."""
    ports = ("VDD VSS INP INN VGP VGN OP ON V1P V1N VSP VSN Q0 Q1 Q2 CK CKB D0 D1 D2 DB0 DB1 DB2 "
             "TRIM0 TRIM1 TRIM2 MODE IBIAS IREF VCMO")
    lines = [f".subckt s1_core {ports}"]
    lines += [f"X{k} xfilter_casp MODE VGP VSS sg13_lv_nmos w=2u l=0.13u" for k in range(switch_fingers)]
    lines += ["X10 xfilter_app xfilter_casp cap_cmim l=5.21u w=5.21u",
              "X11 xfilter_casp xfilter_app cap_cmim l=5.21u w=5.21u",
              "X12 xfilter_cisp MODE VGP VSS sg13_lv_nmos w=6u l=0.13u",
              "X13 V1N xfilter_cisp cap_cmim l=5.21u w=5.21u",
              "X14 xfilter_casp MODE VGP VSS sg13_lv_nmos w=2u l=0.5u",
              "C1 xfilter_casp VSS 1f"]
    for side in (1, 2):
        lines += [f"X2{side}{k} xota_w{side} MODE xota_x{side} VSS sg13_lv_nmos w=4u l=0.13u" for k in range(3)]
        lines.append(f"X3{side} xota_z{side} xota_w{side} cap_cmim l=10.6u w=10.6u")
    lines.append(".ends")
    return netlist(2) + "\n".join(lines) + "\n"


def test_drawn_core_switch_is_its_fingers():
    print("drawn core: MSAP as three fingers and two units on its drain")
    bench = load_bench()
    pairs = {name: (switch, capacitor) for name, switch, capacitor in bench.switch_capacitors(drawn_core(3))}
    switch, capacitor = pairs["xcore.xfilter.MSAP"]
    assert switch == [f"@n.xcore.x{k}.nsg13_lv_nmos" for k in range(3)]
    assert capacitor == "@c.xcore.x10.c1[capacitance] + @c.xcore.x11.c1[capacitance]"
    switch, capacitor = pairs["xcore.xota.MW2"]
    assert switch == [f"@n.xcore.x22{k}.nsg13_lv_nmos" for k in range(3)]
    assert capacitor == "@c.xcore.x32.c1[capacitance]"


def test_drawn_core_without_the_device_fails():
    print("drawn core with no finger of MSAP must fail")
    bench = load_bench()
    with pytest.raises(RuntimeError):
        bench.switch_capacitors(drawn_core(0))
