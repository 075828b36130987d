"""Figures of the latch hold bench, from the waveforms that benches/latch_hold.sp writes.

Run by signoff after each run (python3 -m tcam.latch_hold_measure); reads $SIGNOFF_DIR/latch_hold.raw and prints
`name = number` lines. A missing file or vector, or a run that ends before the hold starts, raises, so the run fails.
"""

import numpy as np

from tcam import raw
from tcam.bank_measure import MeasureError, Waves, print_figures, run_environment, run_post
from tcam.organisation import TABLE_ROWS, WIDTH, WORD_LINES

BITS_PER_SEARCH = WIDTH * TABLE_ROWS
SEARCH_PERIOD = 10e-9

# the bank after a write of a fully cared word and a read of it: every column holds a 1 in one write-data latch,
# the read row's word-line latch holds a 1 and the other word-line latches hold a 0
GROUPS = {"vcolumn": WIDTH, "vword": 1, "vword_idle": WORD_LINES - 1}
LATCHES = ("xl_wd_z", "xl_wd_o", "xl_wl_in", "xl_wl_idle")

# the next operation drives the inputs low at 10 ns, and the hold is taken from 10 ns later, when a dynamic latch
# at ff and 85 C has already begun to leak
HOLD_START = 20e-9


def hold_samples(waves, name, start):
    """Times and values of a vector from start to the end of the run, the first sample exactly at start."""
    later = waves.time > start
    times = np.concatenate(([start], waves.time[later]))
    return times, np.interp(times, waves.time, waves(name))


def measure(waves, vdd, start=HOLD_START):
    stop = float(waves.time[-1])
    if stop <= start:
        raise MeasureError(f"the run ends at {stop:g} s, before the hold starts at {start:g} s")

    power = 0
    energy = 0
    for source, count in GROUPS.items():
        times, current = hold_samples(waves, f"i({source})", start)
        group_power = -vdd * current
        power = power + count * group_power
        energy += np.sum((group_power[1:] + group_power[:-1]) * np.diff(times)) / 2
    added = power - power[0]
    to_fj_per_bit = SEARCH_PERIOD / BITS_PER_SEARCH * 1e15
    mean = np.sum((added[1:] + added[:-1]) * np.diff(times)) / 2 / (stop - start)

    drift = 0
    for latch in LATCHES:
        _, level = hold_samples(waves, f"v({latch}.store)", start)
        drift = max(drift, float(np.max(np.abs(level - level[0]))))

    return {
        "hold_added_fj": float(np.max(added)) * to_fj_per_bit,
        "hold_mean_fj": float(mean) * to_fj_per_bit,
        "hold_energy_nj": float(energy) * 1e9,
        "store_drift_mv": drift * 1e3,
        "hold_ms": (stop - start) * 1e3,
    }


def main():
    folder, vdd = run_environment()
    print_figures(measure(Waves(raw.read(folder / "latch_hold.raw")), vdd))


if __name__ == "__main__":
    run_post(main)
