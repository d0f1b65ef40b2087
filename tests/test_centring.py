# Capacitor centring sweep

import pytest

from coarsemash.centring import unit_capacitance, with_capacitors
from coarsemash.parameters import LoopParameters


@pytest.mark.parametrize("mode", [0, 1])
def test_unit_counts_and_factors_reach_the_values(mode):
    print(f"mode {mode}: ten C_int units, C2 at 0.7, one C_FF unit less, CDAC2 at 1.2")
    params = LoopParameters.nominal(mode)
    unit = unit_capacitance(params)
    changed = with_capacitors(params, 10, 0.7, -1, 1.2)
    assert unit == pytest.approx(0.5e-12 / 12, rel=1e-9, abs=0)
    assert changed.c_int == pytest.approx(10 * unit * (1 + mode), rel=1e-9, abs=0)
    assert changed.c2 == pytest.approx(0.7 * params.c2, rel=1e-9, abs=0)
    assert changed.c_ff == pytest.approx(params.c_ff - unit, rel=1e-9, abs=0)
    assert changed.c_dac2_unit == pytest.approx(1.2 * params.c_dac2_unit, rel=1e-9, abs=0)
    assert changed.c_dac2_idle == pytest.approx(1.2 * params.c_dac2_idle, rel=1e-9, abs=0)
