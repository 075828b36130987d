import numpy as np
import pytest

from tcam import latch_hold_measure as lhm
from tcam import raw
from tcam.bank_measure import MeasureError, Waves

VDD = 1.8
STOP = 0.3
LEAKAGE = -2e-9
TO_FJ_PER_BIT = 10e-9 / 256 * 1e15


def bump(time, centre, height, width=20e-3):
    return height * np.exp(-((time - centre) / width) ** 2)


def bench(column=(), word=(), idle=(), drift=None):
    """Flat leakage on every supply, with current bumps (centre, extra amperes drawn) and stored nodes that move
    by drift[latch] volts over the hold."""
    time = np.concatenate(([0, 5e-9, 10e-9, 20e-9], np.linspace(1e-4, STOP, 3000)))
    vectors = {"time": time}
    for source, bumps in (("vcolumn", column), ("vword", word), ("vword_idle", idle)):
        current = np.full_like(time, LEAKAGE)
        for centre, height in bumps:
            current -= bump(time, centre, height)
        vectors[f"i({source})"] = current
    for latch in lhm.LATCHES:
        moved = (drift or {}).get(latch, 0)
        vectors[f"v({latch}.store)"] = VDD - moved * np.clip(time / STOP, 0, 1)
    return vectors


def test_steady_latches_add_nothing():
    figures = lhm.measure(Waves(bench()), VDD)
    assert figures["hold_added_fj"] == pytest.approx(0, abs=1e-9)
    assert figures["store_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["hold_ms"] == pytest.approx(300, rel=1e-6)
    # three supplies of 2 nA at 1.8 V for 0.3 s
    assert figures["hold_energy_nj"] == pytest.approx(3 * 2e-9 * VDD * STOP * 1e9, rel=1e-3)


def test_one_column_crowbar_scales_to_every_column():
    figures = lhm.measure(Waves(bench(column=[(0.1, 20e-6)])), VDD)
    assert figures["hold_added_fj"] == pytest.approx(16 * 20e-6 * VDD * TO_FJ_PER_BIT, rel=1e-3)


def test_word_groups_scale_apart():
    accessed = lhm.measure(Waves(bench(word=[(0.1, 20e-6)])), VDD)
    idle = lhm.measure(Waves(bench(idle=[(0.1, 20e-6)])), VDD)
    assert accessed["hold_added_fj"] == pytest.approx(20e-6 * VDD * TO_FJ_PER_BIT, rel=1e-3)
    assert idle["hold_added_fj"] == pytest.approx(18 * accessed["hold_added_fj"], rel=1e-3)


def test_peak_is_the_larger_bump_in_either_order():
    early_large = lhm.measure(Waves(bench(word=[(0.08, 30e-6), (0.2, 10e-6)])), VDD)
    late_large = lhm.measure(Waves(bench(word=[(0.08, 10e-6), (0.2, 30e-6)])), VDD)
    expected = 30e-6 * VDD * TO_FJ_PER_BIT
    assert early_large["hold_added_fj"] == pytest.approx(expected, rel=1e-3)
    assert late_large["hold_added_fj"] == pytest.approx(expected, rel=1e-3)


def test_mean_over_the_hold():
    figures = lhm.measure(Waves(bench(column=[(0.15, 10e-6)])), VDD)
    # a gaussian of width w carries height * w * sqrt(pi)
    energy = 16 * 10e-6 * VDD * 20e-3 * np.sqrt(np.pi)
    assert figures["hold_mean_fj"] == pytest.approx(energy / (STOP - lhm.HOLD_START) * TO_FJ_PER_BIT, rel=1e-3)


def test_drift_is_the_worst_latch_in_either_order():
    first = lhm.measure(Waves(bench(drift={"xl_wd_z": 1.2, "xl_wl_idle": 0.3})), VDD)
    second = lhm.measure(Waves(bench(drift={"xl_wd_z": 0.3, "xl_wl_idle": 1.2})), VDD)
    assert first["store_drift_mv"] == pytest.approx(1200, rel=1e-3)
    assert second["store_drift_mv"] == pytest.approx(1200, rel=1e-3)


def test_falling_current_is_no_addition():
    vectors = bench()
    vectors["i(vcolumn)"] = vectors["i(vcolumn)"] * np.where(vectors["time"] > 0.1, 0.5, 1)
    assert lhm.measure(Waves(vectors), VDD)["hold_added_fj"] == pytest.approx(0, abs=1e-12)


def test_missing_vector_fails():
    vectors = bench()
    del vectors["i(vword_idle)"]
    with pytest.raises(MeasureError):
        lhm.measure(Waves(vectors), VDD)
    vectors = bench()
    del vectors["v(xl_wl_in.store)"]
    with pytest.raises(MeasureError):
        lhm.measure(Waves(vectors), VDD)


def test_run_that_stops_before_the_hold_fails():
    vectors = {name: values[:3] for name, values in bench().items()}
    with pytest.raises(MeasureError):
        lhm.measure(Waves(vectors), VDD)


def test_garbled_raw_fails(tmp_path, monkeypatch):
    path = tmp_path / "latch_hold.raw"
    path.write_bytes(b"Title: latch_hold\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(raw.RawError):
        lhm.main()


def test_main_fails_without_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        lhm.main()
