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
    lines = [".subckt s1_filter VSS MODE VGP APP"]
    lines += [f"XCAP2_{k} APP CASP cap_cmim w=5.21e-6 l=5.21e-6 m=1" for k in range(1, units + 1)]
    lines.append("XCIP2_1 V1N CISP cap_cmim w=5.21e-6 l=5.21e-6 m=1")
    for name in ("MSAP", "MSAN", "MSIP", "MSIN", "MSFP", "MSFN"):
        drain = switch_drain if name == "MSAP" else "CISP"
        lines.append(f"X{name} {drain} MODE VGP VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1")
    lines += [".ends", ".subckt gm2 VSS MODE A",
              "XMWP B MODE A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "XMWN B MODE A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "XC2P2_1 B VSS cap_cmim w=5e-6 l=5e-6 m=1", ".ends"]
    return "\n".join(lines) + "\n"


def test_every_unit_on_the_drain_counts():
    print("C_a second half as twelve units")
    bench = load_bench()
    pairs = {name: capacitor for name, _, capacitor in bench.switch_capacitors(netlist(12))}
    assert pairs["xfilter.MSAP"].count("[capacitance]") == 12
    assert "xcap2_12" in pairs["xfilter.MSAP"]
    assert pairs["xfilter.MSIP"].count("[capacitance]") == 1


def test_switch_without_capacitor_fails():
    print("switch drain with no cap_cmim must fail")
    bench = load_bench()
    with pytest.raises(RuntimeError):
        bench.switch_capacitors(netlist(3, switch_drain="NOWHERE"))
