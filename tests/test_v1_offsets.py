# V1 swing with flash-1 offsets

import itertools

import numpy as np

from coarsemash.modulator import Modulator
from coarsemash.parameters import LoopParameters

OFFSET_SIGMA = 10e-3
GM2_RANGE = 0.45


def v1_peak(params, dbfs, cycles=2048):
    record = Modulator(params).simulate(params.full_scale * 10 ** (dbfs / 20), 1.959e6, cycles)
    return float(np.max(np.abs(record.v1)))


def test_v1_stays_in_gm2_range_with_offsets_at_3_sigma():
    print("27 offset patterns of 0 and +-3 sigma on the three flash-1 comparators, -3 dBFS")
    params = LoopParameters.nominal(0)
    peaks = {signs: v1_peak(params.with_values(offsets1=tuple(3 * s * OFFSET_SIGMA for s in signs)), -3)
             for signs in itertools.product((-1, 0, 1), repeat=3)}
    worst = max(peaks, key=peaks.get)
    print(f"no offset {peaks[(0, 0, 0)]:.3f} V, worst {peaks[worst]:.3f} V at {worst}")
    assert peaks[worst] > peaks[(0, 0, 0)]
    assert peaks[worst] < GM2_RANGE
