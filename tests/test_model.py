import numpy as np
import pytest

from tcam import model
from tcam import model_bench as mb
from tcam import raw
from tcam.bank_measure import MeasureError, Waves

VDD = 1.8


def flat_match(current, levels=(0.9, 1.8)):
    ml = np.linspace(0, VDD, 91)
    return model.MatchCurrent(ml, np.array(levels), np.full((len(levels), len(ml)), current))


def resistive_keeper(leg_ohms, feedback_ohms, weights=(1, 2, 4), unit_scale=None):
    """Legs and feedback pfet as resistors; the feedback conducts only while miss is below vdd/2."""
    drop = np.linspace(0, VDD, 181)
    groups = [w * drop / leg_ohms * (unit_scale or {}).get(w, 1) for w in weights]
    unit = model.fit_unit_leg(groups, weights)
    miss = np.array([0.0, 0.8, 1.0, VDD])
    ml = np.linspace(0, VDD, 91)
    kp = np.linspace(0, VDD, 91)
    table = np.array([[np.maximum(kp - level, 0) / feedback_ohms * (m < VDD / 2) for level in ml] for m in miss])
    return model.Keeper(VDD, drop, unit, miss, ml, kp, table)


def segment(match_current=60e-6, keeper=None, capacitance=20e-15):
    keeper = keeper or resistive_keeper(20e3, 5e3)
    transfer = np.where(keeper.ml < 0.9, VDD, 0.0)
    return model.Segment(VDD, keeper.ml, np.full(len(keeper.ml), capacitance), 0.0, flat_match(match_current),
                         keeper, transfer, 0.9, 0.0, 1e-12, 1e-13)


# equations

def test_crossing_finds_the_first_edge_of_each_sense():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert model.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert model.crossing(time, values, 0.5, False) == pytest.approx(1.5)
    assert model.crossing(time, [0, 0.2, 0.3, 0.1, 0], 0.5, True) is None


def test_gate_rise_is_recovered():
    time = np.linspace(0, 3e-9, 3001)
    start, delay, tau = 0.5e-9, 30e-12, 200e-12
    gate = np.where(time > start + delay, VDD * (1 - np.exp(-(time - start - delay) / tau)), 0)
    found = model.fit_gate_rise(time, gate, VDD, start)
    assert found == pytest.approx((delay, tau), rel=0.02)


def test_gate_that_never_rises_fails():
    with pytest.raises(model.ModelError):
        model.fit_gate_rise(np.linspace(0, 1e-9, 11), np.full(11, 0.2), VDD, 0.0)


def test_sense_threshold_of_an_inverter():
    ml = np.linspace(0, VDD, 181)
    miss = VDD / 2 * (1 - np.tanh((ml - 0.85) / 0.05))
    assert model.sense_threshold(ml, miss, VDD) == pytest.approx(0.85, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.sense_threshold(ml, np.zeros_like(ml), VDD)


def test_unit_leg_under_binary_weights():
    drop = np.linspace(0, 1, 11)
    unit = 10e-6 * drop
    assert model.fit_unit_leg([unit, 2 * unit, 4 * unit], (1, 2, 4)) == pytest.approx(unit)
    # a leg group drawn at twice its weight pulls the unit up by (1 + 4 + 32) / 21
    assert model.fit_unit_leg([unit, 2 * unit, 8 * unit], (1, 2, 4)) == pytest.approx(unit * 37 / 21)
    with pytest.raises(model.ModelError):
        model.fit_unit_leg([unit, unit], (1, 2, 4))


def test_keeper_is_legs_in_series_with_the_feedback_pfet():
    keeper = resistive_keeper(20e3, 5e3)
    for code in (1, 2, 3, 7):
        expected = (VDD - 1.2) / (20e3 / code + 5e3)
        assert keeper.at(code, 1.2, 0.0) == pytest.approx(expected, rel=0.01)
    assert keeper.at(3, 1.2, VDD) == pytest.approx(0.0, abs=1e-9)


def test_keeper_sees_a_heavy_leg_group_as_a_stronger_unit():
    honest = resistive_keeper(20e3, 5e3)
    heavy = resistive_keeper(20e3, 5e3, unit_scale={4: 2})
    assert heavy.at(1, 1.2, 0.0) / honest.at(1, 1.2, 0.0) > 1.3


def test_capacitance_from_a_falling_ramp():
    time = np.linspace(0, 2e-9, 2001)
    ml = VDD * (1 - time / 2e-9)
    grid = np.linspace(0, VDD, 10)
    capacitance = 15e-15 + 5e-15 * ml / VDD
    current = -capacitance * VDD / 2e-9
    found = model.capacitance_curve(time, ml, current, grid)
    assert found[1:-1] == pytest.approx(15e-15 + 5e-15 * grid[1:-1] / VDD, rel=0.01)
    with pytest.raises(model.ModelError):
        model.capacitance_curve(time, ml, -current, grid)


def test_gate_coupling_is_recovered():
    time = np.linspace(0, 1e-9, 1001)
    gate = VDD * np.clip(time / 0.2e-9, 0, 1)
    current, capacitance, coupling = 50e-6, 20e-15, 0.5e-15
    ml = VDD - current * time / capacitance + coupling * gate / capacitance
    found = model.fit_gate_coupling(time, ml, gate, flat_match(current), lambda v: np.full_like(v, capacitance),
                                    0.0, 0.9)
    assert found == pytest.approx(coupling, rel=0.02)


def test_discharge_time_scales_with_the_net_current():
    plain = segment(keeper=resistive_keeper(1e12, 5e3))
    expected = 20e-15 * (VDD - 0.9) / 60e-6
    assert plain.discharge(0, VDD, 0.0, 5e-9) == pytest.approx(expected, rel=0.03)
    half = segment(match_current=30e-6)
    assert half.discharge(0, VDD, 0.0, 5e-9) == pytest.approx(2 * expected, rel=0.03)


def test_strong_keeper_holds():
    weak_match = segment(match_current=5e-6, keeper=resistive_keeper(2e3, 1e3))
    assert weak_match.discharge(7, VDD, 0.0, 5e-9) is None


def test_sense_time_constant_is_recovered():
    time = np.linspace(0, 2e-9, 2001)
    ml_grid = np.linspace(0, VDD, 181)
    transfer = np.where(ml_grid < 0.9, VDD, 0.0)
    ml = np.where(time < 0.5e-9, VDD, 0.3)
    tau = 150e-12
    miss = np.where(time < 0.5e-9, 0, VDD * (1 - np.exp(-(time - 0.5e-9) / tau)))
    assert model.fit_sense_tau(time, ml, miss, ml_grid, transfer, VDD, 0.0) == pytest.approx(tau, rel=0.03)
    with pytest.raises(model.ModelError):
        model.fit_sense_tau(time, ml, np.zeros_like(time), ml_grid, transfer, VDD, 0.0)


def test_leakage_from_a_falling_match_line():
    capacitance, leak = 20e-15, 2e-9
    time = np.linspace(0, 5e-9, 5001)
    ml = VDD - leak * time / capacitance
    times, currents = model.fit_leakage(time, ml, lambda v: capacitance + 0 * v, 1e-9, 5e-9)
    assert times[0] == pytest.approx(1.125e-9)
    assert currents == pytest.approx(leak, rel=1e-3)


def test_charge_coupled_in_is_a_negative_current():
    time = np.linspace(0, 5e-9, 5001)
    ml = VDD + 0.01 * np.clip(time - 1e-9, 0, None) / 1e-9
    _, currents = model.fit_leakage(time, ml, lambda v: 20e-15 + 0 * v, 2e-9, 5e-9)
    assert currents == pytest.approx(-200e-9, rel=1e-3)


def test_leakage_needs_a_long_enough_run():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(model.ModelError):
        model.fit_leakage(time, VDD + 0 * time, lambda v: 20e-15 + 0 * v, 0.0, 0.3e-9)


def test_coupling_of_the_ripple():
    def ripple(t):
        return -0.036 * np.sin(2 * np.pi * 200e6 * (t - 1e-9)) if t > 1e-9 else 0.0
    time = np.linspace(0, 6e-9, 6001)
    still = VDD - 0.01 * time / 6e-9
    for coupling in (0.3, 0.8):
        rippled = still + coupling * np.array([ripple(t) for t in time])
        assert model.fit_coupling(time, rippled, still, ripple, 1e-9, 6e-9) == pytest.approx(coupling, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_coupling(time, still + 3 * np.array([ripple(t) for t in time]), still, ripple, 1e-9, 6e-9)
    with pytest.raises(model.ModelError):
        model.fit_coupling(time, still, still, lambda t: 0.0, 1e-9, 6e-9)


# comparison

def test_delay_error_takes_the_worst_code_in_either_order():
    transistor = [1.0, 1.0, 1.0]
    assert model.delay_error([1.1, 0.95, 1.0], transistor, [0, 1, 2]) == pytest.approx(10)
    assert model.delay_error([0.95, 1.1, 1.0], transistor, [0, 1, 2]) == pytest.approx(10)
    assert model.delay_error([0.8, 1.0, 1.0], transistor, [1, 2]) == pytest.approx(0)


def test_a_hold_at_a_compared_code_is_a_full_error():
    assert model.delay_error([1.0, None], [1.0, 1.0], [0, 1]) == 100
    assert model.delay_error([1.0, 1.0], [1.0, None], [0, 1]) == 100


def test_hold_disagreements():
    assert model.hold_disagreements([1.0, None, None], [1.0, 2.0, None], [1, 2]) == [1]


def test_compared_codes_keep_code_0():
    assert model.compared_codes([0.0, 0.4, 0.61, 0.6, 1.2], 0.6) == [0, 1, 3]


def test_window_takes_the_longest_run():
    assert model.window([True] * 4, [True, False, True, True]) == (2, 3)
    assert model.window([True, True, False, True], [True] * 4) == (0, 1)
    assert model.window([False] * 3, [True] * 3) is None


def test_table_error_from_a_normal_margin():
    samples = 1.0 + np.array([-1.0, 1.0]) / np.sqrt(2) / 3
    one = model.normal_tail(3.0)
    assert one == pytest.approx(1.35e-3, rel=0.01)
    wide = np.array([9.0, 11.0])
    expected = np.log10(64 * one)
    assert model.table_error_log10([samples, wide], 64) == pytest.approx(expected, abs=1e-3)
    assert model.table_error_log10([wide, samples], 64) == pytest.approx(expected, abs=1e-3)


def test_table_error_beyond_the_floating_point_range():
    assert model.log10_normal_tail(20.0) == pytest.approx(np.log10(model.normal_tail(20.0)), abs=1e-3)
    assert model.log10_normal_tail(40.0) == pytest.approx(-349.43, abs=0.01)
    assert model.table_error_log10([[1.0, 1.01, 0.99]], 64) < -100


def test_table_error_is_at_most_certain():
    assert model.table_error_log10([[-1.0, -1.1, -0.9]], 64) == 0.0


def test_table_error_needs_a_spread():
    with pytest.raises(model.ModelError):
        model.table_error_log10([[0.5]], 64)
    with pytest.raises(model.ModelError):
        model.table_error_log10([[0.5, 0.5]], 64)


# bench measurement

def fixture_waves(line_rise, flag_fall, stop=6e-9):
    time = np.linspace(0, stop, 6001)
    line = np.clip((time - line_rise) / 0.2e-9 + 0.5, 0, 1) * VDD
    flag = VDD * np.ones_like(time) if flag_fall is None else np.clip(0.5 - (time - flag_fall) / 0.1e-9, 0, 1) * VDD
    return Waves({"time": time, "v(sl3)": line, "v(match)": flag})


def test_line_delay_of_a_known_search():
    assert mb.line_delay(fixture_waves(1.5e-9, 2.3e-9), "sl3", VDD, 6e-9) == pytest.approx(0.8e-9, abs=5e-12)
    assert mb.line_delay(fixture_waves(1.5e-9, None), "sl3", VDD, 6e-9) is None


def test_line_delay_with_an_early_flag_fails():
    with pytest.raises(MeasureError):
        mb.line_delay(fixture_waves(2.5e-9, 1.5e-9), "sl3", VDD, 6e-9)


def test_line_delay_without_its_line_fails():
    with pytest.raises(MeasureError):
        mb.line_delay(fixture_waves(1.5e-9, 2.3e-9), "slb15", VDD, 6e-9)


def test_keeper_ratio_picks_the_largest_share_above_the_threshold():
    ml = np.linspace(0, VDD, 10)
    match = np.full(10, 100e-6)
    keeper = np.linspace(0, 90e-6, 10)[::-1]
    assert mb.keeper_ratio(keeper, match, ml, 0.9) == pytest.approx(keeper[ml >= 0.9].max() / 100e-6)
    assert mb.keeper_ratio(keeper[::-1], match, ml, 0.9) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        mb.keeper_ratio(keeper, np.zeros(10), ml, 0.9)


def test_mismatch_header_switches_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 klu\n.temp 27\n")
    text = mb.mismatch_header(header, 5)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=5 klu" in text
    header.write_text(".temp 27\n")
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(header, 5)


def test_probe_netlist_exposes_internal_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ml_segment a b\nX0 ml kp vg b nfet\n.ends\n.subckt other c\n.ends\n")
    assert mb.probe_netlist(netlist).startswith(".subckt ml_segment_probe ml kp vg a b\nX0 ml kp vg b")
    netlist.write_text(".subckt ml_segment a b\nX0 a b vg b nfet\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.probe_netlist(netlist)


def test_sweep_read_as_a_transient_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    header = ("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
              "\t0\tv(v-sweep)\tvoltage\n\t1\ti(vml)\tcurrent\nBinary:\n")
    path.write_bytes(header.encode() + np.array([0, 1e-6, 1, 2e-6], dtype="<f8").tobytes())
    assert mb.sweep(path)["i(vml)"] == pytest.approx([1e-6, 2e-6])
    with pytest.raises(raw.RawError):
        raw.read(path)
    path.write_bytes(header.encode() + np.array([0, 1e-6, 1], dtype="<f8").tobytes())
    with pytest.raises(raw.RawError):
        mb.sweep(path)


def test_failing_deck_stops_the_bench(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.run_deck(tmp_path, "broken", "broken deck\nr1 a\n.control\nset num_threads=1\nop\n.endc\n.end\n")


def write_sweep(path, ml, columns):
    names = ["v(v-sweep)"] + list(columns)
    lines = ["Title: t", "Plotname: DC transfer characteristic", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(ml)}", "Variables:"] + [f"\t{k}\t{name}\tv" for k, name in enumerate(names)]
    table = np.column_stack([ml] + [columns[name] for name in columns]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def test_match_deck_of_a_sample_sweeps_only_its_codes():
    deck = mb.match_deck("h.spice", "p.spice", VDD, (1.0,), (0, 3))
    assert deck.count("\ndc vml ") == 3
    assert [line for line in deck.splitlines() if line.startswith("write")] == [
        "write dc_match_100.raw", "write dc_code0.raw", "write dc_code3.raw"]
    code3 = deck.split("write dc_code0.raw")[1]
    assert "alter vken0 = 0\nalter vken1 = 0\nalter vken2 = 1.8\n" in code3
    assert mb.match_deck("h.spice", "p.spice", VDD).count("\ndc vml ") == 6 + 8
    with pytest.raises(mb.BenchError):
        mb.match_deck("h.spice", "p.spice", VDD, (1.0,), (3,))


def test_dc_currents_of_a_sample(tmp_path):
    ml = np.linspace(0, VDD, 101)
    background = np.full_like(ml, 1e-9)
    miss = np.where(ml < 0.9, VDD, 0.0)
    gate = np.full_like(ml, VDD)
    write_sweep(tmp_path / "dc_code0.raw", ml, {"i(vml)": background, "v(kp)": ml, "v(miss)": miss,
                                                "v(xdut.xc3_g)": gate})
    write_sweep(tmp_path / "dc_match_100.raw", ml, {"i(vml)": background - 100e-6, "v(kp)": ml, "v(miss)": miss,
                                                    "v(xdut.xc3_g)": gate})
    keeper = np.linspace(60e-6, 20e-6, len(ml))
    write_sweep(tmp_path / "dc_code3.raw", ml, {"i(vml)": background + keeper, "v(kp)": ml, "v(miss)": miss,
                                                "v(xdut.xc3_g)": gate})
    _, _, threshold, keepers, ratios = mb.dc_currents(tmp_path, VDD, (1.0,), (0, 3))
    assert threshold == pytest.approx(0.9, abs=0.02)
    assert sorted(ratios) == [0, 3]
    assert ratios[0] == 0
    assert keepers[3] == pytest.approx(keeper)
    assert ratios[3] == pytest.approx(0.4, rel=0.02)
    with pytest.raises(OSError):
        mb.dc_currents(tmp_path, VDD, (1.0,), (0, 5))


def test_feedback_table_is_carried_onto_the_fine_grid_by_axis():
    coarse = np.linspace(0, VDD, 6)
    fine = np.linspace(0, VDD, 11)
    table = np.array([[2 * kp + 5 * ml for kp in coarse] for ml in coarse])
    found = mb.bilinear(table, coarse, coarse, fine)
    assert found.shape == (11, 11)
    assert found == pytest.approx(np.array([[2 * kp + 5 * ml for kp in fine] for ml in fine]))
    assert found[3, 7] == pytest.approx(2 * fine[7] + 5 * fine[3])


def test_keeper_fit_from_coarse_feedback_sweeps(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "MISS_LEVELS", (0.0, 1.0))
    drop = np.linspace(0, VDD, 101)
    for weight in mb.LEG_WEIGHTS:
        write_sweep(tmp_path / f"dc_legs{weight}.raw", drop, {"i(vml)": 0 * drop, "i(vkp)": weight * 1e-5 * drop[::-1],
                                                              "v(ml)": 0 * drop, "v(kp)": drop})
    coarse = np.linspace(0, VDD, round(1 / mb.GRID_STEP) + 1)
    kp, ml = np.tile(coarse, len(coarse)), np.repeat(coarse, len(coarse))
    for level in mb.MISS_LEVELS:
        current = np.maximum(kp - ml, 0) * 1e-4 * (1 - level)
        write_sweep(tmp_path / f"dc_feedback_{round(level * 100)}.raw", kp, {"i(vml)": current, "i(vkp)": -current,
                                                                             "v(ml)": ml, "v(kp)": kp})
    keeper = mb.fit_keeper(tmp_path, VDD)
    assert len(keeper.ml) == len(keeper.kp) == round(1 / mb.TABLE_STEP) + 1
    assert keeper.feedback.shape == (2, len(keeper.ml), len(keeper.kp))
    assert keeper.feedback[0, 10, 40] == pytest.approx((keeper.kp[40] - keeper.ml[10]) * 1e-4)
    assert keeper.feedback[1] == pytest.approx(0)
    assert keeper.legs(1, VDD - 0.9) == pytest.approx(0.9e-5)
    (tmp_path / "dc_feedback_100.raw").write_bytes(b"garbled")
    with pytest.raises(raw.RawError):
        mb.fit_keeper(tmp_path, VDD)


def test_keeper_deck_sweeps_the_coarse_grid_at_every_miss_level():
    deck = mb.keeper_deck("h.spice", "p.spice", VDD)
    step = mb.GRID_STEP * VDD
    assert deck.count(f"dc vkp 0 1.8 {step:.6g} vml 0 1.8 {step:.6g}") == len(mb.MISS_LEVELS)
    assert mb.GRID_STEP >= mb.TABLE_STEP and (1 / mb.GRID_STEP) == pytest.approx(round(1 / mb.GRID_STEP))


def test_fixture_runs_every_code_for_both_searches_to_the_end_of_evaluation():
    deck = mb.fixture_deck("h.spice", "c.spice", VDD)
    runs = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert runs == [f"tran {mb.FIXTURE_STEP:.4g} {mb.STOP:.4g}"] * (2 * mb.CODES)
    assert mb.STOP == pytest.approx(mb.EVAL_RISE + mb.EVALUATION)
